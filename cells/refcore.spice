.subckt refcore vdd vss en vx vtop vo1 vo2 ich vbp ready

* pass device, eight units for 2(ictat+iptat)
xmldo1 vtop vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, gm/id near 10 at 0.23 ua a unit
xmldo2 vtop vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmldo3 vtop vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmldo4 vtop vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmldo5 vtop vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmldo6 vtop vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmldo7 vtop vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmldo8 vtop vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ldo copy into ich
xmch1 ich vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five of eight units sets kl
xmch2 ich vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmch3 ich vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmch4 ich vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmch5 ich vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* branch 1, r1a about 0.9 mohm in 150 kohm segments
xr1a1 vtop r1a1 vss sky130_fd_pr__res_high_po w=1 l=460 $ 150 kohm segment shared by r1a, r1b and r0
xr1a2 r1a1 r1a2 vss sky130_fd_pr__res_high_po w=1 l=460
xr1a3 r1a2 r1a3 vss sky130_fd_pr__res_high_po w=1 l=460
xr1a4 r1a3 r1a4 vss sky130_fd_pr__res_high_po w=1 l=460
xr1a5 r1a4 r1a5 vss sky130_fd_pr__res_high_po w=1 l=460
xr1a6 r1a5 vo1 vss sky130_fd_pr__res_high_po w=1 l=460
xm1 vtop vtop vo1 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 0.3 ua, 40 um2 for matching

* ptat copy of m1, k = 1
xm1c c1 vtop vo1 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmk1 d1 vtop c1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide so vgs stays below vgs(m1)
xmpd1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc1 ich d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2.58 units set kp, fitted on the drift bench
xmpc2 ich d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc3 ich d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit
xmpc4 ich d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=17 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.075 unit, the fine step of the fit

* branch 2, r1b and r0
xr1b1 vtop r1b1 vss sky130_fd_pr__res_high_po w=1 l=460
xr1b2 r1b1 r1b2 vss sky130_fd_pr__res_high_po w=1 l=460
xr1b3 r1b2 r1b3 vss sky130_fd_pr__res_high_po w=1 l=460
xr1b4 r1b3 r1b4 vss sky130_fd_pr__res_high_po w=1 l=460
xr1b5 r1b4 r1b5 vss sky130_fd_pr__res_high_po w=1 l=460
xr1b6 r1b5 vo2 vss sky130_fd_pr__res_high_po w=1 l=460
xr01 vtop r01 vss sky130_fd_pr__res_high_po w=1 l=460 $ r0 = 2 segments for n vt ln(8) at 0.3 ua
xr02 r01 g2 vss sky130_fd_pr__res_high_po w=1 l=460
xm2a g2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ eight units of m1
xm2b g2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2c g2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2d g2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2e g2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2f g2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2g g2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2h g2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ptat copy of m2, 8k units, biases vbp
xm2ca c2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2cb c2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2cc c2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2cd c2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2ce c2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2cf c2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2cg c2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2ch c2 g2 vo2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmk2 vbp vtop c2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpd2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power down
xenb enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdvx vx en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpdd1 d1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpdbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* start-up detector, trips near a tenth of iref
xdlo nlo vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 units of mpd2 against 0.44 ua
xklo1 nlo vdd klo1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 16 in series, 0.44 ua reference
xklo2 klo1 vdd klo2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xklo3 klo2 vdd klo3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xklo4 klo3 vdd klo4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xklo5 klo4 vdd klo5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xklo6 klo5 vdd klo6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xklo7 klo6 vdd klo7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xklo8 klo7 vdd klo8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xklo9 klo8 vdd klo9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xklo10 klo9 vdd klo10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xklo11 klo10 vdd klo11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xklo12 klo11 vdd klo12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xklo13 klo12 vdd klo13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xklo14 klo13 vdd klo14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xklo15 klo14 vdd klo15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xklo16 klo15 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ready detector, trips near a quarter of iref at tt
xdhi nhi vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12 units of mpd2 against 0.88 ua, margin at ss_cold
xkhi1 nhi vdd khi1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 8 in series, 0.88 ua reference
xkhi2 khi1 vdd khi2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkhi3 khi2 vdd khi3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkhi4 khi3 vdd khi4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkhi5 khi4 vdd khi5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkhi6 khi5 vdd khi6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkhi7 khi6 vdd khi7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkhi8 khi7 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ready latch, set by nhi, cleared by low current or en low
xrsp1 rst nlo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrsp2 rst en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrsn1 rst nlo rsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsn2 rsn en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdp1 rdq rdqb rdp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrdp2 rdp rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrdn1 rdq rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdn2 rdq rdqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbp1 rdqb rdq rbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrbp2 rbp nhi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrbn1 rdqb nhi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbn2 rdqb rdq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrip rdi rdq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ buffer from the reset-dominant side
xrin rdi rdq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrop core_ready rdi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xron core_ready rdi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up clamp enable, su = en and not core_ready
xsup1 su core_ready sup vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsup2 sup enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsun1 su core_ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsun2 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* until ready vx is joined to a replica of the pass device. the clamp lets go on
* the latched ready, never on the detector's own level, and the ota can override
* it in either direction.
xsrep1 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of mldo
xsrep2 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrep3 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrep4 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsusw vx su rep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsuk1 rep su suk1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four in series, about 2 ua, so mldo starts near twice its working current
xsuk2 suk1 su suk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsuk3 suk2 su suk3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsuk4 suk3 su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up boost into vo2
* while en is high and the release latch is clear, about 0.2 ua flows into vo2, so
* the ota reads too little current from zero up to above the operating point and
* drives the core there with its own output stage. below the operating point the
* core's own error is a few millivolts at most and an ota offset can cancel it.
xbop1 bo1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbop2 bo2 doneq bo1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbr1 bo2 br1 vss sky130_fd_pr__res_high_po w=0.35 l=850 $ about 0.8 mohm a segment
xbr2 br1 br2 vss sky130_fd_pr__res_high_po w=0.35 l=850
xbr3 br2 br3 vss sky130_fd_pr__res_high_po w=0.35 l=850
xbr4 br3 br4 vss sky130_fd_pr__res_high_po w=0.35 l=850
xbr5 br4 br5 vss sky130_fd_pr__res_high_po w=0.35 l=850
xbr6 br5 br6 vss sky130_fd_pr__res_high_po w=0.35 l=850
xbr7 br6 br7 vss sky130_fd_pr__res_high_po w=0.35 l=850
xbr8 br7 vo2 vss sky130_fd_pr__res_high_po w=0.35 l=850

* release delay, a ptat unit charging dly from ready
xdls dly vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mpd2 unit
xdlr dly rdi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlc dly vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ about 0.7 pf
xdip1 dlyb dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, slow input ramp
xdin1 dlyb dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdip2 setd dlyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdin2 setd dlyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release latch, set by setd, cleared with the ready latch
xlqp1 doneq doneqb lqp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlqp2 lqp rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlqn1 doneq rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlqn2 doneq doneqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbp1 doneqb doneq lbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlbp2 lbp setd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlbn1 doneqb setd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbn2 doneqb doneq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ready out once the boost has been released, so the clock does not run while
* the core is still being driven above its operating point
xrap1 readyb core_ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrap2 readyb doneq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xran1 readyb doneq ran vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xran2 ran core_ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbo1 ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrbo2 ready readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
