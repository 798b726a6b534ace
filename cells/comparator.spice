.subckt comparator vdd vss en vbp inp inn out

* preamplifier tail
xmt1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit, 16 make 4.8 ua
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

* input pair
xmp1a p1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 15 um2 a side, weak inversion; a larger pair loads the timing capacitor with a charge that grows at 125 c
xmp1b p1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ finger of xmp1
xmp1c p1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ finger of xmp1
xmp1d p1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ finger of xmp1
xmp2a p2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches xmp1a
xmp2b p2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ finger of xmp2
xmp2c p2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ finger of xmp2
xmp2d p2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ finger of xmp2

* preamplifier load
xmn1 p1 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
xmn2 p2 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmn1
xmn3 p1 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.6 of the diode, gain without latching
xmn4 p2 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xmn3

* hysteresis current
* The steered current moves each trip point by I/gm of the pair, so the
* hysteresis does not rest on matched loads.
xmh hyst vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 0.6 of a vbp unit, about 13 mv of hysteresis at tt
xms1 p1 out hyst vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ into p1 while out is low
xms2 p2 o4 hyst vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ into p2 while out is high

* second stage
xmn7 o3 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap, the diode current
xmn8 mirror p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmn7
xmp7 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low gm/id for matching
xmp8 o3 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmp7

* output inverters
xmn11 o4 o3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong, trips low so o3 swings less
xmp11 o4 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, trips low
xmn12 out o4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch gate and wire, above minimum l for leakage
xmp12 out o4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice xmn12

* enable
xmen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmq1 p1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ taps off
xmq2 p2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ taps off
xmq3 o3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ o3 low, out low

.ends comparator
