Design notes
============

Each entry is a failure met while building the first cut, with its cause and
its fix. Figures are from the schematic, from the runs named in each entry.

Core limit cycle on a slow supply ramp
--------------------------------------

The corestart bench at ss_cold, with en tied to a 1 ms supply ramp, ended with
vo1 at 0.77 V against 0.51 V from an enable start, and ready low. The core was
not in a second stable state but in a limit cycle of about 36 us. The start-up
device pulled vx towards 0 V with some 20 uA, far more than the OTA can return.
Each kick drove the core current well past nominal, the OTA pulled vx back, and
the current fell below a tenth of nominal, where the OTA's tail current (taken
from vbp) had collapsed to its floor, so the OTA could no longer pull vx down
in time and the start-up kicked again.

The start-up pull-down was cut to about 2 uA (four nfet_01v8 w=0.42 l=8 in
series), which the OTA can override. corestart then gave the same threshold
after the ramp as after an enable start at all three corners (corestart, tt,
ss_cold and ff_hot). The pull-down was later replaced by a replica clamp (next
entry).

Start-up overshoot and a sustained swing at ss_cold
----------------------------------------------------

The second whole signoff run lost three of the thirty spread samples. In
ss_cold sample 4 the core never settled: vo1 swung between 0.14 and 0.84 V for
the whole 60 us and the clock stopped at 25 us. The start-up pull-down, weak
as it was, still took vx to 0.03 V, because the detector that releases it reads
vbp, which carries the bias gates of the OTA and both comparators and follows
the core current only slowly. vtop reached the supply, and from there the
slew-limited OTA and each new start-up kick kept the loop swinging. Runs of this
deck outside signoff must use signoff's .spiceinit (ngbehavior=hsa), or the
trajectory differs.

The start-up now joins vx to a replica of the pass device (four of its units,
diode connected, fed from a stack of four nfet_01v8 w=0.42 l=8, about 2 uA)
instead of pulling it to ground, so the core starts at about twice its working
current and the OTA takes over from there. A first try fed the replica with
half as much, for the working current itself; in ss_cold sample 8 that left
the core at 40% of its current with the PTAT copy below the detector's
threshold, so the clamp never let go and the clock never started. With twice
the current all ten ss_cold samples settled, in 6 to 17 us (osc at ss_cold
with 10 samples, signoff sim).

Ready detector on the edge at ss_cold
-------------------------------------

At ss_cold the ready detector's node sat at 0.86 V with the core at its
operating point, just above the inverter's threshold, because the PTAT current
is lowest there while the leakage stack that it is compared with falls less.
The detector device was widened from 8 to 12 units of MPD2.

First frequency far from 1 MHz
------------------------------

With R1 cut to 0.9 MOhm (see the second review, case 3) the threshold rose to
0.52 V, and the first whole-oscillator run gave 0.864 MHz with 2 pF. C1 and C2
were scaled down to set 1 MHz at code 52 at tt.

Time step of the oscillator benches
-----------------------------------

With a 10 ns maximum step the period read 965 ns, 0.7% short of the 972 ns
that 2 ns gives; 5 ns read 971.0 ns and 3 ns 972.6 ns. Every whole-oscillator
run now uses a 3 ns maximum step, which costs about 75 s per 40 us at tt.

Drift slope at tt
-----------------

The first drift run at tt (code 52) gave -2.34% at -40 C and +0.81% at 125 C:
the frequency rose with temperature, so the PTAT share of the charge current
was too large. The PTAT copy into ich was cut from three to two and a half
units of MPD1, and C1 and C2 were rescaled to keep 1 MHz. The remaining bow is
about 1% from 27 C at both ends.

Runt clock pulse at -40 C
-------------------------

The first whole signoff run failed drift at tt and one spread sample at tt
with "the clock has not settled": at -40 C one period of 38 read 120 ns. With
more nodes saved, the crossing of vc2 had started to flip the latch (Q 0.96 V,
Qb 0.77 V), the half-risen phi had already turned the discharge switch of C2
partly on, vc2 fell 0.1 V in about a nanosecond, and the comparator released
set before the latch had flipped. The latch fell back and flipped properly
115 ns later, when C2 crossed again. Steering and discharge shared one gate
signal, so the discharge could remove the comparator's input while the latch
was still deciding.

The latch now drives the discharge switches from their own signals (dis1 and
dis2), each the AND of its phase and the same phase delayed some 3 ns, so a
discharge switch turns on late and turns off at once. The steering pair still
switches with the phase, so the period does not include the delay. timing and
latch gained the ports dis1 and dis2.

Frequency spread with mismatch
------------------------------

The third whole signoff run met every transistor row at its corners except the
spread row, whose 30 mismatch samples ranged from 1.6% to 42.9% error
(ff_hot sample 10, 1.43 MHz). At ss_cold the samples gave a sigma of 5.6% in
frequency and 7.4% in VTH. Current copies in weak inversion (the pass device's
copy into ich and the PTAT copies) are the likely cause; this is not analysed
yet and stays with the spread row in signoff/pending.

Block first cuts
----------------

- OTA: holding the second-stage gate at its working level while en is low left
  the Miller capacitor about 1 V from its working voltage, because vx is at vdd
  then, so it still slewed at start. The gate is now held at the pass device's
  VSG plus the second stage's VGS, taken from a replica stack fed by the floor
  resistor string, which puts the capacitor within 16 mV (tt) of its working
  voltage (ota_block).
- Comparator: cross-coupled load devices as large as the diodes left the first
  stage at the edge of latching, and a single-ended second stage added a built-in
  offset; the delay was 31 ns. The cross-coupled devices are now 0.6 of the
  diodes and the second stage is a mirror with a replica, for 9.3 ns at tt and
  0.2 mV of hysteresis (comparator_block).
- routpair: at ff_hot the open switches, up to 88 um wide, leaked enough at
  125 C to add 0.077 LSB to the step from code 63 to 64. Every switch is now made
  of the same finger (nfet_01v8 w=3 l=0.18), with 32, 32, 16, 8, 4, 2 and 1
  fingers from bit 0 to bit 6, so that each carry cancels to first order; the
  worst step error is 0.020 LSB (routpair_dc, ss_cold).

Core held below its operating point by the OTA offset
-----------------------------------------------------

Outside CI, one ss_cold mismatch sample of the osc bench stayed at about 60%
of its current with no clock, and another started only after 22 us. An
open-loop sweep of the first-cut core (vx forced, code 52) showed the cause.
Below its operating point both branches become nearly identical R1 and ROUT
dividers, because M1 and M2 barely conduct, so the error vo1 - vo2 falls to
-1.7 mV at a quarter of the operating current at tt and to -0.3 mV at 0.36 of
it at ss_cold. An OTA offset of a few millivolts of the wrong sign then makes
an unstable equilibrium between 0.3 and 0.6 of the operating current, below
which the core falls back to zero. A clamp released at a fixed fraction of
nominal let go below that point, and its release node (an inverter input at
its threshold) let clamp, core and detector settle together. Two latched
releases (a one-shot at a quarter of nominal, and a re-armed one at a tenth)
failed in 4 of 7 ss_cold samples and in a relaxation oscillation.

The start-up now injects about 0.2 uA into vo2 through 6.3 MOhm of
res_high_po while en is high and a release latch is clear. The OTA itself then
reads too little current from zero up to above the operating point and drives
the core there, and the latch is set a fixed delay after ready (a PTAT unit
charging 0.7 pF), so the loop settles from above, where the error is tens of
millivolts of the right sign. With forced OTA offsets of -6 to +6 mV every
start released at 1.03 to 1.23 of the final current (refcore_offset, three
corners), and 64 corestart samples at ss_cold and ff_hot (seeds 11 and 12,
loop offsets of -11.8 to +12.4 mV) all reached their final threshold.

The ready signal that releases the latch now also waits for the release. With
ready set at a quarter of nominal the clock ran while the boost was still
driving the core up, and at ff_hot its first pulses after the first period
were 173 and 287 ns against a 921 ns period (osc, ff_hot). Gated by the
release, the shortest pulse there is 49.8% of the period.

OTA hold level after the core was resized
-----------------------------------------

The pass device and its copies were lengthened to w=2 l=8 units to bring the
KL copy into strong inversion, but the OTA's hold replica was still a w=4 l=1
unit of the old pass device. The hold then left vx about 0.17 V from its
working level at ss_cold, which the OTA had to slew on its 40 nA floor bias,
and the core reached its threshold 11 us later. The replica is now a unit of
the new pass device.

OTA input pair out of saturation at ff_hot
------------------------------------------

The first long mirror for the offset cut (w=2 l=16) with the pair's wells on
the tail left the pair out of saturation at ff_hot, where its VSG is only
about 0.13 V, and ota_block read 18 dB of gain and 108 mV of offset with
0.40 V inputs. The pair's wells moved to vdd, which lifts the tail by about
0.2 V through the body effect, and the gain at ff_hot is now 70 dB or more at
every input level.

Comparator hysteresis against delay and offset
-----------------------------------------------

Three cuts were tried for a hysteresis that mismatch cannot remove with an
offset of 2 mV sigma.

1. Cross-coupled loads at 1.2 of the diodes in the first stage, with a 60 um2
   lvt pair for the offset: 11.5 to 17 mV of hysteresis at tt and ss_cold but
   43 to 51 ns of delay at every corner, because the latched stage must lift
   its off-side node through a full load VGS on little current, and the whole
   oscillator ran 13% slow at tt.
2. A preamplifier (the same pair, diode loads with cross-coupled devices at
   0.6 of them, no latching) whose output steers a vbp-derived current into the
   node that holds the present state: 10.1 to 17 mV of hysteresis over 60
   samples at three corners, a kick on vo1 under 1.4 mV, clean edges, a delay of
   15.5 to 20.2 ns that moves 0.5 ns from 1.6 to 1.98 V, but 3.4 mV sigma of
   offset, because the 1 to 2 um2 loads add to the pair's share.
3. Single stages with cross-coupled loads of 1.12 to 1.2 and larger loads, and a
   preamplifier into a separate cross-coupled latch stage: 25 to 56 ns of delay
   for the single stages, and a hysteresis falling to 1 to 2 mV at ff_hot for
   the latch stage (comparator_trials record).

The second cut is in the design. Its hysteresis comes from the steered
current, not from a cross-coupled hysteresis load as the specification
describes the comparator, and its offset misses the 2 mV rule; both are listed
in signoff/pending. Its 60 um2 pair also puts 90 to 168 fF (input_ff) on the
timing capacitor, which lengthens the period and does not track the MIM
capacitor over corners.

Single injection in the loop bench
----------------------------------

The loop bench broke the loop at vx with a voltage source and read the ratio
of the two sides. The core's gate load on vx is not small against the OTA's
output impedance at high frequency, so that ratio rose back above 0 dB near
10 MHz, and with the Miller capacitor returned to vss (the planted fault) it
stayed at +20 dB up to 10 GHz, so the bench found no crossing and printed no
phase margin. The bench now injects a voltage and then a current at the same
point and combines the two ratios (Middlebrook). The phase margin reads 70, 82
and 58 degrees at tt, ss_cold and ff_hot, and the fault reads -35 degrees at
tt.

Wiring imbalance between C1 and C2
----------------------------------

In the first floorplan of the timing cell the devices sat below the capacitor
array and only C1's top plate reached them, through a long met4 side route.
Extraction gave 130 fF of wiring on vc1 against 119 fF on vc2, about 0.65% of
each capacitor and more than the 0.5% match row allows. The devices were moved
beside the array at its mid-height, where equal side routes from the upper and
lower buses reach them, and the tracks were narrowed from 3 to 0.5 um.
Extraction then gave 67.9 and 68.8 fF, and timing_match 0.04 to 0.12% at the
three corners.

Latch falling back in the simulator
-----------------------------------

At tt with trap at a 0.75 ns maximum step, the nominal oscillator gave one
period of 454.6 ns at 29.9 us (convergence bench). With the latch's nodes
saved, the latch had set normally, the discharge started 23 ns later, and in
the single 0.59 ns step in which set fell, Q went from 1.80 to 0.34 V and Qb
from 0 to 1.45 V with nothing driving them. In the latch alone at a 10 ps step
(latch_block) the same edge moved Qb by only 48 mV, through charge shared from
the inner node of its pull-up stack. The stacks were reordered so that the
feedback device sits at each output, which removes that coupling, but with the
second comparator the same jump came back at a 3 ns step: within one step the
latch went from a clean state to its metastable point (Q 0.91 V, Qb 0.91 V),
rang there for 140 ns and fell the wrong way, a clock period of 589.5 ns.

The cause is ngspice's charge tolerance. With the default chgtol of 1e-14 C
the truncation error of nodes holding a few femtocoulombs does not limit the
step, so a bistable stage can be solved almost as a DC problem and land on any
of its solutions. All benches now run with chgtol=1e-16, and the same deck
then ran without the jump at 3 ns (24 695 points against 20 661). The runts of
design review T2 (25 to 44 ns) match this mechanism in length, since the
discharge delay is 24 ns at tt and 42 ns at ss_cold (latch_block).

Integration method and step
---------------------------

The convergence bench ran the whole oscillator at tt, nominal code, over 40 us
(trap, schematic core and drawn timing) and averaged the last 20 periods.

=============================  ==========  ========  =========
Setting                        Period ns   IDD uA    Points
=============================  ==========  ========  =========
chgtol 1e-14, 3 ns             1159.69     18.224    13 741
chgtol 1e-14, 1.5 ns           1161.24     18.209    26 947
chgtol 1e-14, 0.75 ns          1161.57     18.215    53 538
chgtol 1e-16, 3 ns             1160.57     18.218    16 089
chgtol 1e-16, 1.5 ns           1160.93     18.212    29 140
chgtol 1e-16, 0.75 ns          1161.93     18.219    55 569
chgtol 1e-16, reltol 1e-4      1162.42     18.200    35 382
=============================  ==========  ========  =========

The two finest runs agree within 0.03%. At 3 ns with chgtol 1e-16 the period
reads 0.12% short and the supply current within 0.01%; with reltol 1e-4 at
3 ns it reads within 0.04% and 0.1%. The benches use trap, a 3 ns maximum step
and chgtol 1e-16, whose 0.12% is small against the limits of every row
except the trim resolution, and the trim search adds reltol 1e-4. With the
first cut's cells, trap at 3, 1.5 and 0.75 ns had agreed within 0.01%, and
gear at 3 ns read 0.15% short (convergence record).

Drift from the comparator's input capacitance
---------------------------------------------

With the second comparator cut in place the drift bench gave -4.3% at 125 C
and -1.1% at -40 C at tt, a bow that no KP removes. The comparator's 60 um2
input pair is strongly inverted while its capacitor starts from 0 V, and the
charge it takes from 0 to 0.52 V, as an equivalent capacitance, rose from
95 fF at 27 C to 150 fF at 125 C (comparator_block, tt), 3.6% of the timing
capacitance. The pair was cut to 15 um2 a side, which gives 26 and 40 fF, and
the hysteresis current to 0.6 of a vbp unit to keep about 13 mV. The offset
rose from 3.4 to 4.4 mV sigma (10 samples at tt, seed 11).

Untrimmed spread
----------------

The spread row cannot be met at the kit's corners (design review R11). Four
attempts were recorded.

1. Centring. The timing capacitors were re-centred so that the nominal code
   gives 1.0007 MHz at tt, where ss_cold and ff_hot read 0.7816 and
   1.2087 MHz, -21.8% and +20.9% (osc, the three corners, schematic core and
   drawn timing). The two ends are nearly symmetric, so no other centring
   does better than about 21.4%.
2. The mismatch cut. The core, OTA and comparator were resized for matching,
   and the sensitivity runs put the frequency sigma at 0.99%, 1.19% and 0.82%
   at tt, ss_cold and ff_hot, against about 4 to 6% for the first cut. The
   untrimmed error of the worst part is then about three sigma beyond the
   corner figures above.
3. A non-MIM capacitance that grows at the fast corner. The 60 um2 comparator
   pair narrowed the ratio of the ff_hot and ss_cold frequencies from 1.72 to
   1.55, but only because its gate charge grows with temperature, which cost
   3.6% of drift at 125 C; it was cut (previous entry).
4. Larger KL and KP copies, which halve their two lines of the mismatch
   budget but were not kept, because the KL part fails the loop and the KP
   part the drift at ff_hot (KL and KP copy area, below).

Command benches at the slow corner
----------------------------------

With the command benches' runs cut to 36 us, the trim, drift and supply
benches stopped at ss_cold in the first CI run on the extracted core: the
nominal-code run at ss, 1.8 V and 27 C ran at about 0.78 MHz and held 25
rising edges after en, one short of the 20 final periods and the settling
check. The run at the nominal code now lasts 44 us, which holds 27 periods
at the 0.7 MHz end of the function row after a 5 us start. The runs at a
chosen code stay at 36 us, because they are near 1 MHz. With the change the
ss_cold drift and supply benches gave 1.87% and 0.44% (extracted core).

Trim search at the fast corner
------------------------------

In the same CI run the trim bench at ff_hot needed five transients (nominal
code, then 117, 118, 119 and 120) and was stopped after 26 minutes. The code
predicted from the nominal run assumes that the period scales with ROUT, but
the comparator delay and the discharge time do not, so at 1.29 MHz the
prediction fell about three codes short and the search then moved one code
a run. The search now takes its next code from a straight line through the
two measured periods against ROUT, which lands within a code of the target
on the third run (tests of the trim bench with a 4% fixed share of the
period at both ends of the range).

Run lengths
-----------

The CI run of 2026-12-25 on the extracted core took 47 minutes on 8 cores,
against the 30 of design review T9. Its benches were mostly full-length
transients at the 3 ns step: 33 osc runs of 60 us, the trim search with three
runs of 36 to 44 us at reltol 1e-4 a corner, and the drift and supply benches
with a 44 us calibration run before their own. The power-up ramp came last in
signoff's order of rows and ran for 15 minutes at tt after the rest had ended.
Each figure was then taken back to the run that it needs:

* A coarser step does not pay. The tt mismatch sample that CI's first draw
  gives, over 60 us, took 175 s at 3 ns, 147 s at 5 ns and 124 s at 8 and
  12 ns, because about a quarter of the points sit on the clock's edges; at
  8 ns the latch fell back once and gave a runt of 0.12% of the period
  (Latch falling back in the simulator), and the frequency moved by 0.5% at
  12 ns. The power-up ramp at 50 and 100 ns read 1.040 and 1.068 MHz against
  1.007 at 20 ns, with periods from 458 to 1178 ns. KLU in place of the
  default solver saved about 13%. The 3 ns and 20 ns steps stay.
* osc: 40 us, and the final frequency from the mean of the last 10 periods
  (the post script's --final). The period-to-period scatter at 3 ns is 0.1 to
  0.2%; over the CI runs the 40 us, 10-period mean read within 0.06% of the
  60 us, 20-period one at tt, ss_cold and ff_hot, against rows whose limits
  are 5% and wider. 40 us holds settling up to 25 us at ss_cold (0.77 MHz)
  and 28 us at tt; a slower start makes the run fail, which is stricter than
  the 50 us of the start-up rows. The slowest sample of the recorded mismatch
  runs settled in 12.7 us.
* The trim search takes its codes from guide runs: 28 us at the default
  tolerance, the mean of 8 periods, at the nominal code and, when the
  prediction lies three codes or more away, at the predicted code. The line
  through the two guides gives the first judged code. Guides read fast (0.3%
  at ff_hot, where they put the first judged run one code off), so the row
  judges only the judged runs: reltol 1e-4, 30 us and the mean of 12 periods,
  which read within 0.005% of 36 us and 20 periods on the CI runs of all
  three corners. In the CI run of 2026-12-25 with these runs (25.4 minutes
  in all) the guides read 0.35% fast at tt, 0.31 and 0.39% at ss_cold and
  0.20 and 0.31% at ff_hot against the line through the judged runs, so at
  ss_cold and ff_hot the first judged code was one too high and the search
  took a second judged run (13.4 minutes at ff_hot). The search now divides
  the guides by 1.003 before it chooses; a judged run still decides, and the
  tests hold the search to the best code with guides that read 0.6% fast,
  true or 0.3% slow.
* drift and supply take their calibrated code from one guide at 1.8 V and
  27 C. Their own runs keep the mean of 20 periods, because at ss_cold and
  -40 C the last 10 periods still read 0.09% off the last 20 while the
  threshold settles, against a drift margin of 0.13%.
* Edges, not only time: a run must hold the final window and 5 periods
  before it. The guides were first 22 us long, and in the recorded drift run
  with mismatch (seed 31) the first ss sample's guide at the nominal code
  held 13 rising edges, its first 4 us after enable and then one every
  1.27 us, against the 14 needed, and the bench stopped. The ss_cold drift
  run at -40 C had held 26 edges in 36 us against 26 needed since the runs
  were cut to 36 us. Guides are now 28 us (18 edges at ss) and the drift and
  supply runs 40 us (30 edges at ss_cold and -40 C).
* The power-up ramp has its own configuration, signoff/powerup.toml, which
  CI started with the others, so that its two runs did not start last (since
  replaced by a 200 us ramp that CI runs first: CI load and the power-up
  ramp, below).
* With the model, calibration and engine benches added, the CI run of commit
  4961ed5 took 34.5 minutes. The model bench (three whole-oscillator runs a
  corner at reltol 1e-4 beside its block benches) starts after the 30 osc
  samples in signoff's order and ended the benches at 28.7 minutes, and the
  three planted faults then took 5.8 minutes, most of it the calibration
  bench under the routpair fault, run two corners at a time. The osc runs
  now last 40 us only below 1.7 V (the slow, low-supply corner), 32 us up to
  1.9 V and 26 us above, each still holding 16 periods after the slowest
  settling seen at that corner (12.8, 6.7 and 3.2 us over the CI samples).
  At the nominal code they read within 0.05% of the 40 us runs (0.99596
  against 0.99548 MHz at tt, 1.2668 against 1.2663 at ff_hot). The
  clock-edge bench drives its five latch edges over 0.34 us instead of
  0.8 us, with the same edges to four digits, and the model's block-bench
  decks (the start-up delay and the ramps at each code) run side by side.

Drift figure precision
----------------------

The drift and supply runs are at the default tolerance, where one period
scatters by 0.1 to 0.2% at the 3 ns step. Taking the same three ss_cold drift
runs of the CI run of commit 9100cc5 over other windows (the last 10 or 20
periods, ending at 32, 36 or 40 us) gives a cold change of -1.84 to -1.98%
and a hot change of -0.73 to -0.94%, with no trend in the run length, so
the drift figure carries a numerical scatter of about 0.05% either way. At tt
the windows give -1.77 to -1.86%, and at ff_hot -1.47 to -1.50% (cold) and
-1.91 to -1.95% (hot). The margins to the 2% line are 0.14, 0.09 and 0.07%
(tt, ss_cold, ff_hot), so
the scatter is not a tenth of them. The trim's tolerance (reltol 1e-4, a
period scatter of 0.006 to 0.045%) would settle it but about doubles the
drift and supply benches, which would take them past 10 minutes a corner;
listed in signoff/pending.

Drift under mismatch
--------------------

make mismatch ran the drift and supply benches on 5 samples of seed 31 at
ss_cold and ff_hot, each part at the code that its own guide at 1.8 V and
27 C chose (drift_mismatch and supply_mismatch records). The supply change
stays at 0.42 to 0.52% and 0.20 to 0.31%. The drift does not hold: 1.67 to
2.30% at ss_cold (sigma 0.26%) and 1.66 to 2.14% at ff_hot (sigma 0.21%),
against 1.91 and 1.93% with no mismatch, and three of the ten parts are over
2% (2.30 and 2.01% at ss_cold, 2.14% at ff_hot), one more at 1.997%. In the
worst part the cold change is -2.30% and the hot one -0.51%, against -1.91
and -0.82% with no mismatch: mismatch tilts the bow rather than deepening it,
which is what a shift in the share of the PTAT current would do (KP and its
copies, M1 against M2), or an offset that scales with temperature. The
contributors have not been traced by a sensitivity run yet, and the 0.05%
numerical scatter of the drift figure (Drift figure precision) is small
against these spreads. Each of the 96 transients of these runs (calibration
guides and the drift and supply points) was measured for its start and its
pulses: all settled within 12.8 us of enable and none had a high or low time
under 48.0% of the period. With the nominal bow at 1.9% no mismatch budget is
left for drift; listed in signoff/pending.

make mismatch now runs 10 samples of seed 31 at tt, ss_cold and ff_hot, each
part at the code that the trim search judges first (Codes held by drift and
supply, below), and the
5-sample record above was replaced. The nominal parts read 1.86, 1.90 and
1.88% (codes 51, 2 and 120), and the parts 1.49 to 2.18%, 1.56 to 2.26% and
1.40 to 2.02%: five of the thirty are over 2% (samples 1 and 8 at tt and at
ss_cold, 2.18, 2.14, 2.26 and 2.19%; sample 2 at ff_hot, 2.02%). The drift
sigma is 0.22, 0.24 and 0.18%, so nominal plus three sigma is 2.51, 2.60 and
2.43%. The supply change over the same parts is 0.37 to 0.47%, 0.43 to 0.58%
and 0.12 to 0.29%. All 312 transients of the two records (guides, drift and
supply points) were measured for their start and pulses with
tools/oscmeasure.py's clock figures: every one settled within 12.8 us of
enable, none had a high or low time under 47.8% of the period.

Sample rows at one corner
-------------------------

The project rows that judge every mismatch sample (startup_every_sample and
clock_integrity) named no corners, and a row with samples and no corners is
judged at the typical corner only, so until the CI run of 2026-12-25 with the
shorter runs they judged the 10 tt samples, while the osc runs of the
ss_cold and ff_hot samples were made for the spread row and their settling
and shortest pulse only printed. In that run those samples settled within
12.8 us (ss_cold) and 3.2 us (ff_hot), with no pulse under 48.5% of the
period. Both rows now name the three corners, which judges the same runs.

Miller fault on the drawn OTA
-----------------------------

Once the OTA was drawn, the planted Miller fault, a patch of the schematic
that returns the compensation capacitor to vss, was no longer caught: the
whole-oscillator benches simulate the extracted OTA, so the patched
schematic never reached the loop bench. The fault is now a slip in the
layout script. The met3 bottom plate stops at the capacitor's edge instead
of running to the out column, so the OTA is left uncompensated. The loop
bench at tt then reads a phase margin of -174 degrees.

KL and KP copy area
-------------------

The sensitivity runs put the KL copy (MLDO against MCH) at 0.44 to 0.78% of
frequency and the KP copy (MPD1 against MPC) at 0.43 to 0.61%, each against a
0.3% line, and the total at 1.19% at ss_cold. Both lines are set by unit area,
so every unit was given four times the area at the same W/L: MLDO and MCH
units w=4 l=16, MPD1 and MPC units w=8 l=24. The kit's models for
pfet_01v8_lvt stop at l=20.2, so each KP unit is two pairs of w=4 l=12 in
series, the half unit one pair and the fine step two pairs of w=0.42 l=17. One
w=8 l=12 pair a unit, tried first, falls in the kit's next width bin; it took
9 mV more VSG on MPD1 and so 9 mV of MK1's margin at every code
(refcore_headroom, ss_cold, schematic).

Each line halved (sensitivity, tt, ss_cold and ff_hot, schematic): KL 0.30,
0.39 and 0.22%, KP 0.27, 0.31 and 0.22%. With the comparator and passives
lines of the budget record the estimated frequency sigma falls from 0.99, 1.19
and 0.82% to 0.72, 0.83 and 0.63%, and refcore_dc over 30 samples of seed 21
(schematic) reads a VTH/ICH sigma of 0.46, 0.54 and 0.47% against 0.87, 1.07
and 0.70% (kcopies_mismatch record).

The KL part fails the loop. Thirteen units of four times the gate area put
about four times the core's capacitance on vx, the OTA's output, and the phase
margin fell from 66.1, 78.0 and 55.7 to 33.0, 47.0 and 21.5 degrees (loop,
tt, ss_cold and ff_hot, schematic). On scratch copies, KL at twice the area
still read 41.4 degrees at ff_hot, and twice the OTA's second-stage current
35.1. Twice the Miller capacitor's area restored 64.4, 75.2 and 55.2 degrees,
but the core then became ready 20.5 to 24.7 us after enable at ss_cold instead
of 7 to 9 us (corestart, ss_cold, 10 samples of seed 31, schematic) and the
clock settled in 29.3 against 12.5 us (osc, ss_cold, schematic). The KL units
stay w=2 l=8 until the OTA is compensated for the larger load.

The KP part alone was tried next. The loop and VTH are as before, every
corestart sample started (ss_cold and tt, 10 samples of seed 31, schematic),
MK1's margin is 2 mV smaller at every code, and the drawn refcore passed DRC
and LVS with its VTH row within 0.01 mV of before (signoff run
signoff/refcore.toml, extracted). It alone lowers the estimate to 0.88, 1.07
and 0.73%, still over 1% at ss_cold. ICH moves by -0.69, -0.38 and -1.04% at
tt, ss_cold and ff_hot (refcore_dc, schematic), most likely because the series
pairs show less channel-length modulation at the copies' larger VSD (not
separated out). The clock at code 52 reads 0.9901 against 0.9961 MHz with the
extracted layouts of the drawn cells (osc, tt).

It was not kept. Because ICH falls more at 125 C than at -40 C, the drift
bench at the unchanged KP gave 1.74% at tt (-1.74 and -1.56%) but 2.13% at
ff_hot (-1.37 and -2.13%), over the 2% limit, and at ss_cold the clock at
-40 C and 1.6 V crept from 982 to 1036 ns over about 15 periods, so the
36 us run ended before it had settled (drift, extracted core). d1 carries four
times the gate area, which slows the core's last approach at the cold corner.
A KP refit can only trade the tt cold end against the ff_hot hot end, which
leaves about 1.9% at best, and the settling would need longer runs in CI. The
KP units stay at w=4 l=12.

Crossings
---------

The first make crossings stopped twice. The headroom bench reads the
operating points of MK1, M1C and MPD1 by their schematic names, which the
extracted refcore does not keep, so at the crossings it now runs on the
schematic; extraction adds only capacitance, so its DC margins are the same.
The record script then found no run folders for the trim search, because a
command bench leaves command.log rather than run.log; it now takes either.

The block benches hold at all four crossings (crossings records). The trim
search lands within 0.15% at ss -40 C with res and cap low (code 117), sf
-40 C 1.6 V (code 45) and fs 125 C 1.98 V (code 42). At ff 125 C 1.6 V with
res and cap high the clock runs at 0.764 MHz at code 52 and 0.981 MHz at
code 0, so a part trimmed at that point cannot reach 1 MHz. At the cold
crossing's code 117 MK1 sits at the edge of saturation, between +8 mV at code
112 and -8 mV at code 120 (design review T12). Both stay open in
signoff/pending.

Comparator offset
-----------------

The comparator_block record (20 samples a corner, seed 11, drawn comparator)
gives 5.6 mV sigma of offset at tt, ss_cold and ff_hot against the 2 mV rule,
about 0.75% of frequency sigma for the two comparators. A 1 mV threshold shift
on each device in turn (comparator_sens bench, schematic, weighed by the kit's
coefficient over sqrt(w l) in tools/cmpsens.py, comparator_offset record) puts
3.5 to 3.6 mV on the input pair, 2.9 to 3.0 mV on the diode loads, 2.2 to
2.4 mV on the cross-coupled loads, 1.3 mV on the second-stage taps and 0.9 to
1.1 mV on the p mirror. Their root sum, 5.4 to 5.5 mV, agrees with the Monte
Carlo figure. The pair alone is above 2 mV because it is pfet_01v8_lvt, whose
coefficient is 10.89 mV um, and it cannot grow without the input charge that
cost drift at 125 C (Drift from the comparator's input capacitance).

A resize of the rest was tried as the third attempt on the untrimmed sigma.
Longer loads at their width (w=1 l=4) raised the input charge from 26 to
40 fF and the delay by 9 ns (comparator_block, tt, schematic), because the
diode's VGS at the full tail current holds the conducting pair device in
triode while its input is low. Grown at their w/l instead (diodes w=2 l=4,
cross-coupled devices w=0.8 l=4 at 0.4 of the diodes, taps and p mirror
w=2 l=2), the drawn comparator gave 3.84, 3.95 and 3.80 mV sigma at tt,
ss_cold and ff_hot (comparator_block, 20 samples a corner, seed 11,
extracted), with hysteresis, delay and input charge within 0.6 ns and 1.2 fF
of before, 0.4 to 0.7 uA more supply current, and DRC, LVS and the
hysteresis row of comparator.toml passing. The comparators' share of
frequency sigma would fall from 0.72 to 0.77% to 0.48 to 0.54%. It is not in
the cells yet: the drift and jitter benches were not run with it, and the
drift at ff_hot has only 0.06% to spare while its nominal offset there moved
from -2.0 to -2.8 mV (schematic). The shift table with these sizes gives 4.4
to 4.6 mV, the pair's share and 2.7 to 2.85 mV from the rest, so the 2 mV rule
needs offset cancellation, for example swapping the comparator inputs every
other period or auto-zeroing while each capacitor is discharged.

Enable transient on vo1
-----------------------

In every osc run of the CI run of commit e2b0567, vo1 falls to -0.55 V at tt
(-0.56 V at ss_cold, -0.45 V at ff_hot) within 50 ns of en rising and stays
below -0.3 V for 100 to 140 ns, so the junctions on vo1 are forward biased at
each enable. A 2.4 us run at tt with the OTA's inner nodes saved (outside CI,
drawn OTA extracted) shows the cause. With en low the OTA's foot switch is
open and its tail, mirror and gate2 nodes float up to 1.64 V. When en rises
they fall to 0.65 V, and the gate capacitance of the 200 um2 input pair
couples that step into vo1 and vo2 (-0.43 V) and through M1 into vtop
(-0.22 V). vx rises 0.27 V above vdd at the same time. The clock still starts
within the start-up row in every sample. No fix is made yet: holding the
tail and mirror near their working level while en is low is the likely one,
and the OTA's layout, loop and start-up rows would then be run again. It is
listed in signoff/pending (vo1-undershoot).

Model
-----

The model bench (tools/modelbench.py) takes the parameters of the
real-number model from three block benches at the corner: the routpair table
for ROUT, a DC bench of the core with its OTA and routpair
(benches/model_core.sp) for IBR and ICH, and a ramp bench of the timing cell
(benches/model_ramp.sp) for C and TD. It then runs the model in Icarus and
the whole oscillator from enable at codes 0, 52 and 127. The failures below
were met on the way. Their figures come from the bench's decks run through
signoff's header and netlist, with the drawn cells extracted and no mismatch.

1. One comparator. The first ramp bench held a comparator on C1 only and
   ended C2's ramps on an ideal comparator at vo1. At ss_cold and code 52 its
   C1 ramp settled at 604.2 ns, against 606.2 ns in the whole oscillator 45 us
   after enable, with vo2 0.63 mV higher. The second comparator's switching
   on vo1 and vbp moves the core's operating point. With a second comparator
   on vc2, vo1 and vbp as a load the bench read 606.1 ns.
2. C2 stopped too early. With that load the bench still read C1's ramp 0.25%
   long at ff_hot and code 52 (370.5 against 369.3 ns) and 0.37% long at code
   127 (494.4 against 492.4 ns). There V(ich) lies at 0.35 to 0.44 V, below
   VTH, so the steering device leaves saturation near the top of a ramp and
   the ich node follows the capacitor up. It returns that charge to the next
   capacitor at the phase edge, and a C2 stopped at vo1 returns less than one
   stopped by a real comparator 25 ns later. C2 now ends on an ideal
   comparator whose threshold is the overshoot that the real comparator gave
   C1 on its last ramp, and the bench reads 369.3 and 492.4 ns. TD is taken
   from C1 alone, whose phase ends on the real comparator.
3. Slow settling. From enable the whole oscillator settles its period over
   about 40 us at ss_cold, while vo1 comes down from the start-up boost (C1's
   ramp 605.3 ns at 17.8 us and 606.2 ns from 45 us). The ramp bench
   therefore starts from the DC operating point with the latch released
   0.1 us later and skips each capacitor's first two ramps, the second of
   which still reads up to 1.4% short. The start-up delay comes from a run
   of its own from enable to the first ramp.
4. Parameters from code 52 alone. With IBR, ICH, C and TD taken at the
   nominal code only, the model read 0.40% low at code 0 and 0.88% high at
   code 127 at tt, against 40 us whole-oscillator runs. IBR rises from 1.116 to 1.167 uA between codes 0 and 127,
   because M1's source sits on vo1 and the body effect raises its VGS, and so
   ICTAT, with VTH. ICH follows only through its KL share (1.729 to
   1.784 uA), and TD grows with VTH from 30 to 32 ns. At ff_hot the charge
   that the ich node returns grows with VTH, and the effective C at code 127
   is 1.2% below that at code 52. The block benches now run at codes 0, 52
   and 127, and the model reads IBR, ICH, C and TD for each code from a file
   (CODE_FILE), each on a straight line in ROUT between code 52 and the end
   of the range on the same side. The period equation is unchanged, and
   without the file the model uses its single values.

The whole-oscillator runs of the bench stop 9 periods (with 5% to spare)
after 8 us of settling from the first ramp, and take the mean of the last 8.
Against the settled clock of 40 and 80 us runs such a window reads 0.05 to
0.17% short in period, which is part of the agreement figure.

With these fixes the bench reads as below (signoff sim of the model bench,
one corner at a time, no mismatch, drawn cells extracted, routpair and latch
schematic). The errors are those of the model's frequency against the
transistors'. Run times are for one corner alone on this machine.

=========  ============  ============  ============  ==========  =======
Corner     Code 0 (%)    Code 52 (%)   Code 127 (%)  Agreement   Time
=========  ============  ============  ============  ==========  =======
tt         +0.016        -0.088        -0.053        0.088%      5.2 min
ss_cold    -0.109        -0.110        -0.060        0.110%      5.5 min
ff_hot     -0.123        +0.029        -0.129        0.129%      4.3 min
=========  ============  ============  ============  ==========  =======

The nominal parameters from the same runs are IBR 1.137, 1.003 and 1.322 uA,
ICH 1.751, 1.475 and 2.128 uA, C 1.607, 1.801 and 1.449 pF, TD 31.2, 41.3
and 25.3 ns and a start-up delay of 2.85, 8.15 and 1.57 us (tt, ss_cold,
ff_hot). Most of the time goes into the three whole-oscillator transients
(about 4 minutes at ss_cold), which run in series.

5. Tolerance. The figures above come from decks at the default tolerance,
   where block benches and whole-oscillator runs read fast alike, so they
   agree while both are off. The calibration bench, which uses the same
   block benches at 1.8 V and 27 C, then put ss with res and cap high at
   +0.33% on code 2 and latched code 3 (-0.21%), while the trim bench's
   judged transistor run at reltol 1e-4 reads +0.04% on code 2. With the
   ramp bench at reltol 1e-4 the model reads +0.007% on code 2 and the
   engine latches code 2. The ramp bench and the whole-oscillator runs of
   the model bench now both run at reltol 1e-4, as the trim bench's judged
   runs do. That about doubles their time, so the three whole-oscillator
   runs go in their own ngspice processes, one thread each, beside the
   remaining block benches once the nominal ramp has given the start-up
   delay and the period. At ss_cold the model bench then read 0.112% in
   4.8 minutes alone with the calibration bench running beside it (-0.112,
   -0.077 and -0.070% at codes 0, 52 and 127).

Note that C2's ideal trigger in the ramp bench is part of the bench, which
measures C1's ramp and the comparator delay on it. The whole-oscillator runs
that the model is judged against contain no ideal element.

The calibration bench (tools/calibrationbench.py, benches/calibration_tb.sv)
makes the same block benches at 1.8 V and 27 C at each process corner and
runs the engine (rtl/cal_engine.sv) around the model for up to 8 ms in
Icarus, with start tied to en. A second model instance held at code 52
gives the error before trim. The bench fails when the engine raises error
or done does not come.

CI load and the power-up ramp
-----------------------------

A clean-clone CI run of commit 8c5a0b9 ended SIGNOFF FAIL powerup: both
1 ms power-up ramps, at tt and ss_cold, passed signoff's 30-minute limit
(design review U16). A second run of the same commit passed with the tt
ramp at 1,362 s; the project's own CI run of commit a45b0eb had taken 1,190
s. Two causes added up:

* The ramp was long. With en tied to a 1 ms supply ramp the clock starts at
  0.63 ms at tt, 0.79 ms at ss_cold and 0.56 ms at ff_hot, at 1.14, 1.26 and
  1.10 V, and the run then holds 250 to 480 us of clock at a 20 ns step:
  820, 570 and 998 s, the three side by side on an otherwise quiet machine
  (rampstart_1ms record).
* .ci/run started every configuration at once: spreadtrim with signoff's
  default jobs, powerup with two and each drawn cell with one, some 14
  ngspice processes on 8 cores, and the model bench's five side-by-side
  runs at each of three corners brought the load to 18. A run's time then
  depends on how many share its core.

The fix has three parts.

1. CI judges a 200 us ramp (power_up_ramp, now at tt, ss_cold and ff_hot),
   still slow against the core's start of a few microseconds; the run ends
   40 us after the ramp, and the post script fails unless all 20 periods of
   its final window lie after the supply has reached its final value. The
   1 ms ramp is a recorded make target at the three corners (make
   rampstart-1ms, rampstart_1ms record).
2. No more simulator processes than cores. .ci/run runs the smaller
   configurations first, packed into nproc cores (the power-up ramp's three
   corners side by side, each drawn cell with one), then spreadtrim alone.
   The model bench holds model_jobs ngspice processes a run (a [vars] entry,
   2 from six cores up, else 1), and its three corners may run at once, so
   spreadtrim's -j is the largest J with J + min(J, 3) (model_jobs - 1) at
   most nproc: 5 on 8 cores. The calibration bench runs its block benches
   one at a time (16 s more at most), and the engine flow runs on one thread,
   with the same violations and slacks as on two (0, 20.255 and 0.092 ns).
   (The model_jobs scheme has since given way to a pool of cores: CI time
   and the core pool, below.)
3. Signoff's patience is left as it is: a longer time-out only makes a slow
   run slower to judge.

The model bench at ff_hot, its slowest corner, took 337 s of wall and 948 s
of CPU with five processes at once and up to three more on the machine,
and 416 s of wall and 679 s of CPU with two at once, with the same
agreement figure (0.041%). Its simulations one at a time would take about
16 minutes, which is why it keeps two.

Two CI runs on clean clones with an empty HOME (commits 01a6ab6 and 110d792,
8 cores) were green with the same figures: every run took 11.4 minutes or
less, the power-up ramp 357 s at most, and a count of ngspice processes every
5 s never went over 8. They took 56.7 and 61.5 minutes and 15,549 and 16,355
CPU-seconds, longer in wall time than the 34 to 43 minutes of the runs that
shared 8 cores among 14 to 18 processes, since spreadtrim now keeps three of
its cores for the model bench; the CPU time did not fall with the cheaper
ramp, as the same osc runs took 5,422 to 5,552 s against 4,214 to 5,734 s
before. A third run (commit 63a23c5, the same figures) took 65.4 minutes
and 17,361 CPU-seconds, with the model bench at ff_hot at 828 s, close to the
15 minutes a run; the machine's speed still moves the times by a fifth
between runs. Cutting the cost is left to the next issue on CI (ci-time in
signoff/pending).

Running the ramp at ff_hot showed a fault that the row does not judge: the
clock starts while vo1 is still near 0 V (first edge at 1.18 V on the 200 us
ramp and 1.10 V on the 1 ms ramp, vo1 0.05 V), and while the core comes up
it gives short periods and a runt (4.4 ns high at 1.27 V on the 200 us ramp;
7.1 ns high and 17.2 ns low at 1.56 V on the 1 ms ramp). On these two ramps
tt and ss_cold keep every high and low time at 40% or more from the first
edge. It lies below the 1.6 V of the supply range; it is listed in
signoff/pending (rampstart-runt) and not fixed here.


Drift contributors
------------------

The sensitivity bench now prints each device's change of VTH/ICH for 1 mV of
threshold (and the OTA's pair and loads one by one), and make
drift-sensitivity runs it with comparator_sens at -40, 27 and 125 C at the
three corners (schematic). tools/driftsens.py takes each device's tilt of the
drift figures as the change of that sensitivity from 27 C to -40 C or 125 C
times the device's sigma, since the calibration at 27 C takes out the part
that is the same at every temperature; the comparator's trip shift counts
over twice VTH, for both comparators (drift_contributors record).

The KL copy is the largest line at every corner: 0.149, 0.161 and 0.142% of
sigma on the cold change and 0.133, 0.141 and 0.122% on the hot one (tt,
ss_cold, ff_hot). Its units (pfet_01v8 w=2 l=8, 1.46 mV sigma) run at a
gm/Id that falls with temperature: one MCH unit moves VTH/ICH by -0.177,
-0.140 and -0.108% per mV at -40, 27 and 125 C (tt), so a ratio error that
the calibration takes out at 27 C comes back by a quarter at either end. The
OTA's offset follows at 0.08 to 0.09%, its pair's sensitivity falling from
0.19 to 0.07% per mV across the range (faster than the 1/T of a fixed offset
in n VT ln(8)), then the KP copy at 0.04 to 0.05%, M1 against M2 at 0.02 to
0.03% and the comparator's input pair at 0.02 to 0.03%. The comparator's
5.6 mV of offset counts little because VTH moves by only -4 to +6% over the
range. The passives count 0.01% or less. The root sum is 0.18 to 0.19% on
the cold change and 0.16 to 0.18% on the hot one.

The recorded draw (make mismatch, seed 31, 10 samples a corner, each part at
its calibrated code, extracted core) reads a sigma of 0.267, 0.235 and
0.199% on the cold change and 0.200, 0.220 and 0.207% on the hot one, so the
table gives 0.68 to 0.89 of it, low in all six figures, while 10 samples
leave the draw's sigma uncertain by about a quarter. The table is built from
DC operating points, so it cannot see what mismatch does to the comparator's
delay. The second drift attempt below showed that delay to carry a large
temperature term, and the comparators' bias comes from one small diode,
MPD2 (pfet_01v8_lvt w=2 l=2, 5.45 mV sigma), through vbp. A scratch run with
MPD2's gate moved by 5.445 mV (one sigma; a source in series, drift, tt,
schematic, code 68 as without it) moved the cold change from -1.33 to -1.24%
and the hot one from -1.76 to -1.98%: 0.09 and 0.22%, where the DC table
puts MPD2 at 0.001%. At ff_hot the same shift moved them from -1.18 to
-0.92% and from -2.05 to -1.94% (drift, ff_hot, schematic, where both runs
sit at code 127, the end of the range, because the schematic runs fast
there). With that line the root sum becomes 0.20% cold and 0.28% hot at tt
(draw 0.27 and 0.20%) and 0.32 and 0.20% at ff_hot (draw 0.20 and 0.21%):
the same size as the draw, within its uncertainty and the drift figure's
scatter of about 0.05% (Drift figure precision), but not line by line, and
one shift of one sigma in one direction is a coarse measure. Each comparator's own tail (16
units, a quarter of MPD2's sigma, acting on its half of the period) should
act in the same way at about an eighth of MPD2's share, an estimate from the
areas that was not run. The drift_contributors record keeps the DC table as
the script makes it.

The first runs at the three corners stopped at once: make sensitivity ran
the deck on the extracted refcore, whose devices extraction renames, so
every alter of a schematic name failed. The deck runs on the schematic
(make sensitivity and make drift-sensitivity pass --schematic).

The first run at ff_hot stopped in tools/driftsens.py: at -40 C the ready
latch came up low at two points (the OTA's xm3 and the r1a string), which the
bench's retry at looser tolerances did not mend, and the point read -0.167%
per mV where the other side of the mirror read +0.178%. The bench now solves
such a point once more with 100 fixed gmin steps in place of the dynamic
stepping, which lands it started (+0.180% per mV), and the script still
refuses a run whose state_min is below 0.5.

Drift attempts
--------------

With the nominal part at 1.86 to 1.93% and a sigma near 0.18%, nominal plus
three sigma is about 2.4% at each corner; under 2% needs both a smaller
spread and a smaller bow. Three attempts were run on scratch copies of the
cells (schematic); none is in the cells.

1. KL copy at twice the gate area, with the OTA's Miller capacitor doubled.
   MLDO, MCH and the OTA's MLDO replica xm14 at w=2 l=16 (a lower gm/Id as
   well as a smaller sigma, at the same width) and xcc at w=62 l=62 (7.7 pF).
   The KL line halves (0.075, 0.079 and 0.069% cold at tt, ss_cold and
   ff_hot) and the root sum falls to 0.13, 0.13 and 0.13% (sensitivity and
   comparator_sens at the three temperatures, scratch runs). The loop reads
   83.5, 92.3 and 75.8 degrees against 66.1, 78.0 and 55.7 (loop), at 405,
   337 and 467 kHz against 719, 580 and 852 kHz; without the larger Miller
   capacitor ff_hot reads 45.4 degrees. MLDO keeps 0.283 V of margin at
   ss_cold against 0.329 V (refcore_headroom), and the DC bow of ICH/VTH
   moves by 0.03% or less at each corner. With the nominal bow unchanged,
   nominal plus three sigma would still be about 2.25 to 2.32%, so it alone
   does not close the row; it was not put into the cells, because the
   redraw of refcore and the OTA and the recorded runs would have to be
   made again once the bow is lowered too.
2. Faster comparators. The comparator's delay is 27 to 43 ns of each 500 ns
   half period (model_check record), and the extracted drift sweep at tt
   (code 51) set against the DC ratio ICH/VTH (schematic) leaves about
   3.6 ns more of it at both -40 and 125 C than at 27 C. Twice the tail (32
   units) and twice the hysteresis source (the hysteresis is the steered
   current over the pair's gm; it was not measured) gave -0.32% cold and
   -2.76% hot against -1.33% and -1.76% for the same cells with the
   comparator as drawn (drift, tt, schematic, code 68 for both). The delay
   is a large first-order term, which the KP fit takes out, but the sum of
   the two ends, a measure of the bow that no KP fit changes, stays at
   -3.08 against -3.09%. The comparator's speed is not where the bow's
   curvature lies, and the part of the bow that the DC ratio does not show
   (about 0.6% at each end) is not separated out yet.
3. More CTAT in IBR. The bow of ICH/VTH at DC (the core, the OTA and ROUT,
   ich held at 0.6 V, -40 to 125 C in eight steps, tt, code 51) comes from
   ROUT's tc2 and the ratio IPTAT/IBR, which bends down when IBR rises with
   temperature. R1 at 0.9, 0.7 and 0.5 of its length gives a bow, after the
   best straight-line KP, of 1.02, 0.89 and 0.19% against 1.07%, but VTH
   rises from 0.51 to 0.55, 0.65 and 0.85 V, and at 0.5 the -20 C point
   lies 2.7% off the curve. MLDO keeps only 86 to 132 mV at the cold
   crossing (crossings_refcore_headroom), so 0.14 V more of VTH is not there
   without a smaller ROUT, a larger capacitor and a new trim string. R0 at
   0.8 and 1.25 of its length gives 1.13 and 1.00%, and KP 10% larger 1.06%:
   KP tilts the bow but does not bend it.

What remains is a redesign that joins the first attempt with a better
matched source for the comparators' bias than MPD2 at 4 um2 (previous
entry), a larger PTAT voltage (a ratio above 8 lowers the OTA's line and M1
against M2 together) and a curvature term for ROUT's tc2, which the design
does not have yet. The row stays listed in signoff/pending with its best
figure (drift-mismatch).

Codes held by drift and supply
------------------------------

The drift and supply benches took their code from one guide at the nominal
code, read as it came and scaled by ROUT alone. The trim search divides a
guide by 1.003 (guides read fast against its judged runs) and, three or more
codes from the nominal one, draws a secant through a second guide, because
the comparator's delay is a part of the period that does not scale with
ROUT. So the benches held codes 5 and 118 at ss_cold and ff_hot where the
search finds 2 and 120 (design review U5). Running the search in both
benches would cost its judged runs twice more at every corner (U19).

The guide phase is now one function that the search and both benches call,
and its code is the search's first judged code (tests/test_oscbench.py); the
benches print it and the guide runs they took, and the trim bench prints it
as guided_code beside best_code. The code bench (no row) runs the guide
phase alone: codes 51, 2 and 120 at tt, ss_cold and ff_hot, with 1, 2 and 2
guides. The nominal drift at the new codes is 1.90% at ss_cold and 1.88% at
ff_hot against 1.91 and 1.93% (drift_mismatch record, nominal parts).

make codes ran the trim bench at 1.8 V and 27 C over the draw of make
mismatch (seed 31, 10 samples at each corner; codes_recorded record). The
code that drift and supply hold (guided_code) is the search's best code in
28 of the 33 parts; in five the search ended one code further on: tt samples
2 and 9 (52 and 53 held, 53 and 54 searched), ff_hot samples 1, 8 and 10
(119, 115 and 122 held, 120, 116 and 123 searched). The drift record held
the guided code in every part. Over CI's draw (10 samples at each corner,
codes_ci record) the two agree in 28 of 33 parts as well; in five the search
ended one code further on: tt samples 5 and 8 (53 and 52 held), ss_cold
sample 7 (2 held) and ff_hot samples 6 and 7 (122 and 121 held). In all ten
the search's code is one code above the held one, which hints that the
guide's 0.3% correction is a little large for those parts; it was left at
the search's value, so that both keep one rule. Every part of CI's draw was
trimmed within 0.26%, but two ss_cold parts of the recorded draw cannot be
trimmed within 0.3%: samples 6 and 8 end on code 0 with 1.36 and 1.22% left
(datasheet, Trim reach at the stacked corners; trim-reach-ss in
signoff/pending).
The 191 transients of the two codes records (guides and judged runs) were
measured with tools/oscmeasure.py's clock figures as well: every one settled
within 9.4 us of enable, and none had a high or low time under 47.9% of the
period.

CI time and the core pool
-------------------------

The project's CI did not finish commit 5c04d90 within its two hours. A
clean-clone `.ci/run` of that commit (8 cores, empty HOME) took 147.1 minutes
and 37,612 CPU-seconds by time(1), where the same benches had taken 47.4
minutes and 12,328 CPU-seconds for commit 56a2246: that machine ran them
about 2.2 times slower (osc 11,931 s against 5,422 s). The times at which
signoff wrote each run's files show where the wall time went, beside the
slower machine:

* The smaller configurations ran first, on all 8 cores, for 13 minutes while
  spreadtrim waited; for the last 7 of them only the power-up ramp at ff_hot
  ran (777 s).
* spreadtrim then ran with -j 5 for 75 minutes, so that each of the model
  bench's three corners could add its second process; outside the model
  bench those three cores stayed idle.
* signoff starts the model bench after the 30 spread samples and the planted
  faults after every run, so the last 38 minutes held one to four processes:
  the model bench at reltol 1e-4 (1,550 to 1,711 s a corner with two
  processes, 2,960 s of simulations at ss_cold) and then the routpair
  fault's calibration reruns (1,062 and 1,155 s at tt and ff_hot).

The fix has three parts.

1. A pool of cores (tools/cores.py). .ci/run sets two cores aside on 6 cores
   or more (one on 3 to 5, none below), as lock files in build/core-pool,
   and runs spreadtrim with -j of the other cores. A command bench runs its
   first simulation in the core that signoff counted and starts a second or
   third only while it holds the lock of a free pool core, so the simulator
   processes never outnumber the cores. drift and supply now run their three
   temperatures or supplies as three ngspice runs side by side, and the model
   and calibration benches their block benches beside the whole-oscillator
   runs. Without the pool (signoff sim, the make targets) the same
   simulations run one at a time with the same figures: the drift bench at
   tt with a pool of two read the 5c04d90 CI run's figures to six digits
   (-1.85557 and -1.41862%) in 464 s of wall and 956 s of CPU.
2. The smaller configurations run on the pool's cores while .ci/run holds
   their locks, and spreadtrim starts beside them at once; when they have
   ended, .ci/run frees the pool. .ci/run also prints its own CPU time
   (bash's times), which the CPU cap is judged by.
3. The model bench's whole-oscillator runs are at the default tolerance,
   as the osc, drift and supply benches are; its block benches stay at
   reltol 1e-4 (Model, item 5). Run alone at each corner (signoff sim, no
   mismatch, extracted core), the whole oscillator at the default tolerance
   read fast against the CI run's reltol 1e-4 at every code:

   =========  ==========  ===========  ============
   Corner     Code 0 (%)  Code 52 (%)  Code 127 (%)
   =========  ==========  ===========  ============
   tt         +0.33       +0.29        +0.21
   ss_cold    +0.27       +0.27        +0.18
   ff_hot     +0.30       +0.25        +0.18
   =========  ==========  ===========  ============

   Against the model of the same CI run these give 0.39, 0.38 and 0.27%, so
   the agreement figure now holds about 0.2 to 0.35% of numerical error, and
   the row's limit is 1%. The whole bench at the default tolerance read 0.088,
   0.110 and 0.123% and took 12.5 to 15.1 minutes a corner with its simulations
   one at a time on this machine, but there the block benches read fast as
   well, which is the fault that item 5 of Model fixed, so it was not taken.

A first CI run with these three parts (commit a2fd217, clean clone, empty
HOME, 8 cores, on a machine that ran the osc benches 1.36 times faster than
for 5c04d90) was green in 89.9 minutes and 28,688 CPU-seconds, with every
figure as before but the model agreement (0.385, 0.376 and 0.270%). It ended
on two items that ran with cores idle: the model bench's three corners, which
signoff starts only after the spread samples (46 to 66 minutes), and the
planted faults (24 minutes). signoff gives each planted fault its -j divided
by the number of faults, two cores here, so the three corners of the routpair
fault's calibration rerun ran in two waves, each two reltol 1e-4 ramps in
series. Two more parts follow from it:

4. The routpair fault aims at a row of its own, calibration_error_tt: the
   calibration row's figure at tt alone, which reuses that row's tt run. With
   the fault the engine ended 9.18% off at tt and 0.008 and 0.11% off at
   ss_cold and ff_hot, so only the tt run catches it, and the rerun needs
   that run alone.
5. The osc runs last 36 us below 1.7 V, 26 us up to 1.9 V and 22 us above,
   still 16 periods after the slowest settling seen at each corner (12.8, 6.5
   and 3.2 us). Cut to those lengths, the 33 osc runs of the 5c04d90 CI run
   read within 0.055, 0.047 and 0.059% of their full-length frequency (ss_cold,
   tt, ff_hot), 0.04% of their duty and 0.49% of their supply current, with
   the same shortest pulses and the same slowest settling, 12.76 us
   (tools/oscmeasure.py on the saved waveforms, cut at the new lengths). In 4
   of the 33 the settling time moved, by -2.6 to +1.3 us, because a period
   that lies near the 1% band while VTH still settles falls on the other side
   of it against the shorter final mean: the ss_cold nominal part now reads
   10.6 us against 9.3 us.

The CI run of commit 0da476a (clean clone, empty HOME, 8 cores) was green in
77.7 minutes and 29,163 CPU-seconds, with the planted faults down from 24 to
7 minutes and every figure as in the run of a2fd217 but those of the osc runs
(item 5). That machine ran trim, drift, supply and the power-up ramp 1.4 to
1.8 times slower than for a2fd217, so the longest run, drift at ff_hot, took
1,510 s of signoff's 1,800, and the smaller configurations took 32 minutes on
the pool's cores. The CPU time, about 29,000 s, is still over the plan's
8,000, and a 2-core machine, which has no pool, would need about four hours;
both stay in signoff/pending (ci-time).

Not taken either: KLU in place of ngspice's default solver cut the osc run at
tt (32 us, extracted core) from 230.7 to 216.6 s of CPU, 6%, and moved its
frequency by 0.043% (0.996381 against 0.995956 MHz), within the default
tolerance's own scatter but not worth a new convergence record.
