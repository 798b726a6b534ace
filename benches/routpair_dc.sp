routpair dc bench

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

* branch currents at the operating point
iout1 0 vo1 0.9u
iout2 0 vo2 0.9u

xdut vdd 0 vo1 vo2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 routpair

.control
let current = 0.9e-6
let rout1 = vector(128)
let rout2 = vector(128)
let switch_volts = vector(128)
let leak = vector(128)

* every code, one operating point each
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
  let rout1[code] = v(vo1) / current
  let rout2[code] = v(vo2) / current
  let switch_volts[code] = v(xdut.n1_173)
  let unit_ohm = (v(vo1) - v(xdut.n1_173)) / (173 * current)
  let group_current = (v(xdut.n1_173) - v(xdut.n1_237)) / (64 * unit_ohm)
  let leak[code] = 1 - group_current / current
  destroy all
  let code = code + 1
end

* figures
let lsb = (rout1[127] - rout1[0]) / 127
foreach code 0 1 2 3 4 5 6 7 8 9 16 32 63 64 118 119 120 121 122 123 124 125 126 127
  set name = rout1_code{$code}_kohm
  let $name = rout1[$code] / 1e3
  print $name
  if $code > 0
    set name = step_code{$code}_lsb
    let $name = (rout1[$code] - rout1[$code - 1]) / lsb
    print $name
  end
end

let step_error_max_lsb = 0
let code = 1
while code < 128
  let error = abs((rout1[code] - rout1[code - 1]) / lsb - 1)
  if error > step_error_max_lsb
    let step_error_max_lsb = error
  end
  let code = code + 1
end

* worst leak of the open 64-unit switch over the codes that open it
let leak_group64_pct = 0
let code = 64
while code < 128
  if 100 * leak[code] > leak_group64_pct
    let leak_group64_pct = 100 * leak[code]
  end
  let code = code + 1
end

let lsb_kohm = lsb / 1e3
let rout_min_kohm = rout1[0] / 1e3
let rout_max_kohm = rout1[127] / 1e3
let rout_nominal_kohm = rout1[52] / 1e3
let mismatch_pct = 100 * abs(rout2[52] - rout1[52]) / rout1[52]
let switch_share_pct = 100 * switch_volts[0] / (rout1[0] * current)
print lsb_kohm step_error_max_lsb rout_min_kohm rout_max_kohm rout_nominal_kohm
print mismatch_pct switch_share_pct leak_group64_pct
.endc

.end
