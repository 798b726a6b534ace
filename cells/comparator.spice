.subckt comparator vdd vss en vbp inp inn out

* tail from vbp
xmt1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit, 21 make 6.3 ua for speed at ss
xmt2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt9 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt10 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt11 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt12 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt13 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt14 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt15 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt16 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt17 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt18 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt19 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt20 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xmt21 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit

* input pair
* The pair sits in the vdd well. Body effect lifts the tail at ff and 125 C,
* so the pair stays saturated with the threshold at 0.31 V.
xmp1a d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 60 um2 a side for 2 mv of offset, lvt for headroom
xmp1b d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ finger of xmp1
xmp1c d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ finger of xmp1
xmp1d d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ finger of xmp1
xmp2a d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matches xmp1a
xmp2b d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ finger of xmp2
xmp2c d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ finger of xmp2
xmp2d d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ finger of xmp2

* diode and cross-coupled load
* The cross-coupled devices are 1.2 of the diodes, so the first stage latches and
* its trip points sit some 7 mV either side. Long loads keep their mismatch small
* against that.
xmn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low gm/id keeps load mismatch off the input
xmn2 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmn1
xmn3 d1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 of the diode for hysteresis
xmn4 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches xmn3

* second stage
xmn5 mirror d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, a small tap on the load
xmn6 o2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xmn5
xmp5 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for a fast mirror pole
xmp6 o2 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmp5

* replica stage
* xmp7 and xmn7 copy xmp5 and xmn5, so o3 switches with o2 at the mirror
* voltage and the decision comes at balance. The o4 inverter is skewed high
* to keep the replica drains near those of the mirror when o3 switches.
xmp7 o3 o2 replica vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of xmp5
xmn7 o3 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica of xmn5
xmn8 o4 o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, trips high
xmp8 o4 o3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ strong, trips high

* output inverter
xmn9 out o4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch gate and wire, above minimum l for leakage
xmp9 out o4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice xmn9

* enable
* An lvt pfet leaks about 0.2 uA at ff and 125 C with its gate at vdd, so xmp7
* has its own supply switch while o2 is held high.
xmen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmsw replica enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few mv at the replica current
xmh1 o2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ o2 high while disabled
xmh2 o3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ o3 low, out low
xmh3 d1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps tail leakage out of xmn5
xmh4 d2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps tail leakage out of xmn6

cw_tail tail vss 3f
cw_d1 d1 vss 2f
cw_d2 d2 vss 2f
cw_mirror mirror vss 2f
cw_o2 o2 vss 2f
cw_o3 o3 vss 2f
cw_o4 o4 vss 2f
cw_out out vss 3f

.ends comparator
