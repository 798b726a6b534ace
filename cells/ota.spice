.subckt ota vdd vss en vbp inp inn out

* tail and second-stage load from vbp
xm5a tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit, four make 1.2 ua
xm5b tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xm5c tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xm5d tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit

xm7a out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit, eight make 2.4 ua
xm7b out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xm7c out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xm7d out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xm7e out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xm7f out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xm7g out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xm7h out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit

* input pair, two fingers a side for a common-centroid layout
* the wells sit at vdd, not at tail. the body effect lifts the tail by about 0.2 v
* at ff_hot, which keeps the pair saturated above the long mirror's vgs.
xm1a gate2 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 200 um2 a side for 1.1 mv of offset
xm1b gate2 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ wide for gm/id near 20
xm2a mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ matches xm1a
xm2b mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ matches xm1b

* mirror load
xm3 mirror mirror foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so its gm and offset share stay low
xm4 gate2 mirror foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm3

* second stage
xm6a out gate2 foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xm3 unit, same density
xm6b out gate2 foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xm3 unit
xm6c out gate2 foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xm3 unit
xm6d out gate2 foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xm3 unit

* the mirror and the second stage share one enable switch, so with en low no path
* runs from the held gate2 or from out to vss, through xm6 or through the input pair
xm8 foot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 1 mv at 3.6 ua

* miller compensation
xrz gate2 zero vss sky130_fd_pr__res_high_po w=1 l=160 $ places the zero, set on the loop bench
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pf, set with the loop and the start-up

* bias floor
xm9 floor floor vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit
xm10 tail floor vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half of xm11, as xm5 to xm7
xm11 out floor vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ a tenth of xm7
xm12 floor en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ floor off while en low
xr1 floor feed1 vss sky130_fd_pr__res_high_po w=0.35 l=850 $ about 0.8 mohm a segment, narrow for area
xr2 feed1 hold vss sky130_fd_pr__res_high_po w=0.35 l=850 $ string of eight
xr3 hold feed3 vss sky130_fd_pr__res_high_po w=0.35 l=850 $ string of eight
xr4 feed3 feed4 vss sky130_fd_pr__res_high_po w=0.35 l=850 $ string of eight
xr5 feed4 feed5 vss sky130_fd_pr__res_high_po w=0.35 l=850 $ string of eight
xr6 feed5 feed6 vss sky130_fd_pr__res_high_po w=0.35 l=850 $ string of eight
xr7 feed6 feed7 vss sky130_fd_pr__res_high_po w=0.35 l=850 $ string of eight
xr8 feed7 feed vss sky130_fd_pr__res_high_po w=0.35 l=850 $ string of eight
xm13 feed en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ floor on with en

* gate2 hold
* while en is low vx sits at vdd, so gate2 is held one mldo vsg above its working
* level. the miller capacitor then already holds its working voltage and does not
* slew when the core releases vx. xr1 and xr2 feed the replica stack.
xm14 knee knee hold hold sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mldo unit in its own well
xm15 knee knee rest vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=16 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ xm6 length, width set on cc_error
xm16 rest enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica off with en
xm17 gate2 en hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pmos, the hold level is near vdd

* enable inverter
xm18 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, static
xm19 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, static

.ends ota
