.subckt timing ich vss phi phib dis1 dis2 vc1 vc2

* steering pair, own n-well on ich
xms1 vc1 phib ich ich sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps v(ich) low for the copies' headroom
xms2 vc2 phi ich ich sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xms1

* discharge switches
xmd1 vc1 dis1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kohm, empties 2 pf in 10 ns
xmd2 vc2 dis2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmd1

* c1 and c2, four units each
xc1a vc1 vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 $ 0.37 pf unit, sets 1 mhz at code 52 with the wiring and the comparator inputs
xc1b vc1 vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xc1c vc1 vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xc1d vc1 vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xc2a vc2 vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xc2b vc2 vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xc2c vc2 vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xc2d vc2 vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5

.ends
