routpair code table

vsupply vdd 0 {vdd}

* trim pins at 0 or vdd, selected by vbit<k> at 0 or 1
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 0
etrim0 trim0 0 bit0 0 {vdd}
etrim1 trim1 0 bit1 0 {vdd}
etrim2 trim2 0 bit2 0 {vdd}
etrim3 trim3 0 bit3 0 {vdd}
etrim4 trim4 0 bit4 0 {vdd}
etrim5 trim5 0 bit5 0 {vdd}
etrim6 trim6 0 bit6 0 {vdd}

iout1 0 vo1 0.9u
iout2 0 vo2 0.9u

xdut vdd 0 vo1 vo2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 routpair

.control
let code = 0
while code < 128
  let bit = code % 2
  alter vbit0 dc = $&bit
  let bit = floor(code / 2) % 2
  alter vbit1 dc = $&bit
  let bit = floor(code / 4) % 2
  alter vbit2 dc = $&bit
  let bit = floor(code / 8) % 2
  alter vbit3 dc = $&bit
  let bit = floor(code / 16) % 2
  alter vbit4 dc = $&bit
  let bit = floor(code / 32) % 2
  alter vbit5 dc = $&bit
  let bit = floor(code / 64) % 2
  alter vbit6 dc = $&bit
  op
  set name = rout1_code{$&code}_kohm
  let $name = v(vo1) / 0.9e-3
  print $name
  destroy all
  let code = code + 1
end
.endc

.end
