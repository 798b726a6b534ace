model core: threshold and charge currents of the reference core with its ota and routpair; needs .param supply, bit0 to bit6 and ich_hold

vsupply vdd 0 {supply}
ven en 0 {supply}

vt0 trim0 0 {bit0 * supply}
vt1 trim1 0 {bit1 * supply}
vt2 trim2 0 {bit2 * supply}
vt3 trim3 0 {bit3 * supply}
vt4 trim4 0 {bit4 * supply}
vt5 trim5 0 {bit5 * supply}
vt6 trim6 0 {bit6 * supply}

xcore vdd 0 en vx vtop vo1 vo2 ich vbp ready refcore
xota vdd 0 en vbp vo1 vo2 vx ota
vibr vo1 rout1 0
xrout vdd 0 rout1 vo2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 routpair

* ich into the level that the steering device holds it at, the mean of v(ich)
* over the ramp bench's ramps at the same code
vich ich 0 {ich_hold}
