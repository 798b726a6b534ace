.subckt spreadtrim vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk

xcore vdd vss en vx vtop vo1 vo2 ich vbp ready refcore
xota vdd vss en vbp vo1 vo2 vx ota
xrout vdd vss vo1 vo2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 routpair
xtiming ich vss phi phib dis1 dis2 vc1 vc2 timing

* both comparators take their threshold from vo1
xcmp1 vdd vss en vbp vc1 vo1 reset comparator
xcmp2 vdd vss en vbp vc2 vo1 set comparator

xlatch vdd vss en ready set reset phi phib dis1 dis2 clk latch
.ends
