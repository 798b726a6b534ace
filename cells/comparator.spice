.subckt comparator vdd vss en vbp inp inn out

* input pair
xmtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; ten bias units, 3 ua
xmp1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small gate load on inn
xmp2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmp1

* load with hysteresis
xmn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode, small node
xmn2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xmn1
xmn3 d1 d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cross ratio sets hysteresis
xmn4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xmn3

* second stage
xmn5 o2 d2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; trips just past balance
xmp5 o2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; five bias units

* hold off
xmp6 o2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeps out low while en is low

* output inverter
xmn7 out o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives latch input
xmp7 out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives latch input

cw_tail tail vss 2f ; wire load estimate
cw_d1 d1 vss 1f ; wire load estimate
cw_d2 d2 vss 1f ; wire load estimate
cw_o2 o2 vss 1f ; wire load estimate
cw_out out vss 2f ; wire load estimate

.ends comparator
