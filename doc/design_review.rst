Design review
=============

The plan was reviewed twice by reading, before anything was simulated. The
table keeps each finding that held, its severity, what was done about it, and
the bench, test or run that covers it. R1 to R13 are from the first review, S1
to S4 from the second, T1 to T12 from the review of the first cut, which ran
the first cut outside CI, U1, U5, U10, U16, U19 and U20 from the reviews of
the landed design and of the queued issues (the other U items belong to later
issues and are not in the table yet), D1 from runs of the loop and the
power-up ramp outside the project's benches, and D2 from the CI run that did
not finish. "Not run yet" means that no bench
or run covers the finding so far; those items are also in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Core held in a second state with vtop at the supply after a slow ramp
     - High
     - M1 diode connected to vtop; PTAT copies from separate devices M1C and
       M2C with lvt cascodes
     - corestart at every corner: 1 ms ramp with en high against an enable
       start, and vx forced to 0 V for 2 us after the start
   * - R2
     - Miller capacitor slews too slowly at start
     - High
     - Second-stage gate held while en is low so that the capacitor sits at its
       working voltage, and an OTA bias floor
     - osc.settle_us at every corner, with vx and vo1 probed (osc prints
       vx_settle_us and vth_settle_us); ota_block prints the held and running
       capacitor voltages. The loop runs at 1.3 MHz unity gain, above the
       planned 100 to 300 kHz, so the low-bandwidth case is not run yet
   * - R3
     - pfet_01v8 input pairs out of common-mode range at ss, -40 C
     - High
     - pfet_01v8_lvt input pairs in the OTA and the comparators
     - ota_block and comparator_block at ss_cold with inputs at 0.40 and
       0.58 V (make ota-block, make comparator-block); osc at ss_cold. The ss,
       -40 C crossing with its trimmed code is not run yet
   * - R4
     - Drift budget did not close; compensation rule misstated
     - High
     - KP fitted on the drift bench for ICH/IBR, see S3
     - drift row at every corner. The block bench printing the temperature
       coefficients of VTH and ICH is not built yet
   * - R5
     - Trim switches and resistor heads not budgeted
     - Medium
     - Identical 2 kOhm units, switches from one finger size scaled with the
       group
     - make routpair-dc (recorded in doc/records/routpair_dc.txt): every step
       from code 0 to 9, 63 to 64 and 118 to 127, both ends, switch share and
       the leakage of group 64, at tt, ss_cold and ff_hot; trim row. The
       temperature sweep at codes 4, 51 and 122 is not in a bench yet
   * - R6
     - Engine's nearest-code choice used a wrong step
     - Medium
     - Both bracketing counts kept and the nearer one latched; at code 0,
       which is never counted, code 1's count plus a 6-count step
     - engine_bench row: the model swept over RC 1.250 to 1.300 and 0.745 to
       0.780 at varied window phase, and the 0.76885 MHz case; calibration
       row at every corner with the model's parameters from the transistors
   * - R7
     - Engine counted before the clock settled; stopped clock gave no error
     - Medium
     - 2048-cycle wait, error on counts below 512 or above 2047
     - engine_bench row: a model silent for 30 to 50 us after en with a best
       code of 66, a stopped clock and a clock above 2047 counts, each of
       which must raise error, and a reset in the middle of a search
   * - R8
     - M1's VDS followed the supply
     - Medium
     - M1 diode connected, copies cascoded
     - supply row at every corner. The refcore supply sweep printing I(MPD1)
       and VTH/ICH is not built yet
   * - R9
     - Steering switch set V(ich) near its own VSG
     - Medium
     - Steering pair is pfet_01v8_lvt in its own n-well tied to ich
     - supply row. The ss_cold operating points printing V(ich) and the
       copies' saturation margin are not run yet
   * - R10
     - CI time had no margin
     - Medium
     - Trim reads ROUT from a DC table and simulates the nominal code and the
       bracketing pair; corestart holds the core and OTA alone; the fault aims
       at the loop bench
     - signoff's per-bench times, kept in the README: 19.5 minutes for the
       whole run on 8 cores, 373 s for the longest single bench run
   * - R11
     - Untrimmed spread out of reach at the kit's corners
     - None possible
     - The RC product of res_high_po and cap_mim_m3_1 spans more than 20%
       either side
     - spread row, 10 samples at each corner: -23.4% at ss_cold and +31.7%
       at ff_hot at the nominal code, 1.6% to 42.9% over the samples; listed
       in signoff/pending
   * - R12
     - R0's place and the loop's sign not stated
     - Low
     - R0 from vtop to M2's drain and gate; OTA non-inverting from vo1 to vx
     - loop bench (loop_sign and phase margin); make refcore-dc (recorded in
       doc/records/refcore_dc.txt) prints IPTAT and the slope factor that it
       implies through n VT ln(8)/R0: n = 1.45, 1.49 and 1.44 at tt, ss_cold
       and ff_hot, where R0 at M2's source would give about 1
   * - R13
     - Disable in the high phase cuts the last pulse short
     - Low
     - None in the circuit; the datasheet (Shutdown and disable) says that
       the last pulse can be short
     - make disable (recorded in doc/records/disable.txt): en falling 200 ns
       into the high phase leaves a last pulse of 201 ns against 502 ns
   * - S1
     - Drift and supply signed off on schematics, not on the extracted core
     - High
     - Kind analog configurations for the drawn cells, with DRC, LVS and the
       extracted netlists in the drift and supply benches
     - Not built yet (layout); listed in signoff/pending
   * - S2
     - Drift and supply benches ran the nominal code, not the calibrated one
     - Medium
     - drift and supply take the code nearest 1 MHz at 1.8 V and 27 C for
       their process corner from a nominal run and the routpair DC table, and
       hold it through the run; that prediction leaves out the part of the
       period that does not scale with ROUT, so it lands on code 5 at ss and
       118 at ff where the trim search finds 2 and 120
     - drift and supply rows at every corner (each prints the code it used);
       the drift and supply at the trim search's own code are not run
   * - S3
     - Drift budget ignored the curvature of the PTAT share; IBR rising
     - Medium
     - R1 cut to 0.9 MOhm so that ICTAT is at least (1 + K) IPTAT with K = 1,
       and KP refitted
     - make refcore-dc: ICTAT 0.665 uA against 2 IPTAT 0.522 uA at tt;
       drift row at every corner
   * - S4
     - Ready latch undefined when en rises with the supply
     - High
     - Ready is cleared whenever the start-up detector sees low current; set
       and reset together discharge both capacitors
     - power_up_ramp row (rampstart bench): whole oscillator with en tied to
       a 200 us supply ramp, at tt, ss_cold and ff_hot; the 1 ms ramp at the
       three corners is recorded (make rampstart-1ms, rampstart_1ms record)
   * - T1
     - Dead clock at ss_cold under mismatch: the core held at 60% of its
       current by the start-up clamp, whose release node sat at an inverter's
       threshold
     - High
     - Start-up boost of 0.2 uA into vo2 until a latch is set a fixed delay
       after ready, so the loop settles from above its operating point; ready
       waits for the release (design notes, Core held below its operating
       point)
     - startup_every_sample row (osc.settle_us at most 50 us in every spread
       sample at every corner; it judged the tt samples only until the rows
       named their corners, design notes, Sample rows at one corner);
       refcore_offset with forced OTA offsets of -6
       to +6 mV at three corners and corestart with 16 samples of seeds 11 and
       12 at ss_cold and ff_hot (refcore_startup record); make mismatch with
       seed 31 (osc_mismatch_tt and osc_mismatch_corners records): every one
       of 30 samples at tt and 20 at ss_cold and ff_hot started, settled
       within 7.7, 12.7 and 4.7 us
   * - T2
     - Runt pulses of 25 to 44 ns on the clock
     - High
     - Found to be the latch jumping to its metastable point within one
       simulator step; chgtol=1e-16 for every run, the latch's pull-up stacks
       reordered, hysteresis in the comparators (design notes, Latch falling
       back in the simulator)
     - clock_integrity row (osc.min_pulse_pct at least 40% in every spread
       sample at every corner, tt only until the rows named their corners),
       with tests of the shortest-pulse figure;
       latch_block; make mismatch (seed 31, 70 samples over the three
       corners): shortest high or low time 48.0% of the period or more in
       every sample
   * - T3
     - Untrimmed spread of 4 to 6% sigma
     - High
     - Core, OTA and comparator resized by the mismatch budget
     - sensitivity bench and mismatch_budget record; make mismatch (seed 31)
       gives a frequency sigma of 1.03%, 1.33% and 0.97% at tt, ss_cold and
       ff_hot over 30, 20 and 20 samples, over the 1% rule at tt and ss_cold,
       with the comparator at 5.6 mV the largest line; listed in
       signoff/pending. Drift and supply of make mismatch (5 samples at
       ss_cold and ff_hot): supply within 0.52%, drift 1.66 to 2.30% with 3
       of 10 parts over 2%, listed in signoff/pending (design notes, Drift
       under mismatch). The osc records were made with the 60 us osc runs
       that came before the runs were shortened (design notes, Run
       lengths)
   * - T4
     - Comparator hysteresis too small to survive mismatch
     - High
     - A current steered by the output into the preamplifier node that
       holds the state, about 13 mV at tt; not a cross-coupled load as the
       specification describes, listed in signoff/pending
     - comparator_block with 20 samples at each corner on the drawn cell
       (make comparator-block, comparator_block record): hysteresis 9.7 to
       18.4 mV over all 60 samples, kick on vo1 at most 1.6 mV;
       comparator.toml's row over 10 samples; drift row with KP refitted
   * - T5
     - The trim cannot reach every part at the stacked corners
     - Medium
     - Mismatch cut of T3; the share out of reach (0 of 20 samples) is
       stated in the datasheet
     - trim_reach row (8 codes of margin at tt over the spread samples); make
       trim-reach at ss and ff, 1.8 V, 27 C, 10 samples each (trim_reach
       record): every sample reached, ss needing codes 1.1 to 6.9 and ff about
       115 to 125 once the fixed share of the period is allowed for
   * - T6
     - Crossings not run
     - Medium
     - Block benches and the trim search run at the four crossings; the
       headroom bench runs on the schematic there, because it reads device
       operating points that the extracted netlist names otherwise
     - make crossings (benches/crossings.toml, crossings records): every
       block bench holds its figures; the trim reaches within 0.15% at three
       crossings, but at ff 125 C 1.6 V with res and cap high code 0 still
       reads 0.981 MHz, listed in signoff/pending. The whole oscillator
       calibrated at 1.8 V and 27 C and then run at the crossings is not run
       yet
   * - T7
     - Jitter estimate left out the comparator and the charge current
     - Low
     - Both added to the jitter bench, each printed
     - jitter row (stretch), estimate from .noise
   * - T8
     - Period depends on the integration method at the trim row's level
     - Medium
     - trap, 3 ns, chgtol=1e-16, and reltol 1e-4 in the trim search, chosen
       on the convergence runs (design notes, Integration method and step)
     - make convergence; the table in the design notes
   * - T9
     - CI time does not close once the core is drawn
     - Medium
     - Each whole-oscillator run stops once its figures are made: osc at
       40 us with a 10-period final mean, the trim search choosing its codes
       from short guide runs and judging one 30 us run a corner, drift and
       supply calibrated from a guide; the power-up ramp in its own
       configuration so that it starts with the rest (design notes, Run
       lengths)
     - per-bench times of the CI runs of commits 01a6ab6, 110d792 and
       63a23c5 in the README: every run at 13.8 minutes or less (the power-up
       ramp now 200 us, 357 s at most), but 56.7 to 65.4 minutes in all on 8 cores,
       over the 30 minutes, because spreadtrim runs on five cores so that
       no more processes than cores run; drift (635 s) and the model bench
       (828 s) over the 10 minutes a bench; not met, listed in
       signoff/pending (ci-time)
   * - T10
     - OTA offset rule and its cost in phase margin
     - Medium
     - 200 um2 lvt pair, long mirror; loop bench combines voltage and current
       injection
     - loop row at every corner with the real OTA inputs; ota_mismatch record
       (0.97 to 0.99 mV over 20 samples a corner); ota.toml's phase margin row
       on the drawn cell
   * - T11
     - M1C and M2C in weak inversion, M1 against M2 missing from the budget
     - Medium
     - M1, M1C 40 um2 and M2, M2C eight such units
     - mismatch_budget record: M1 against M2 0.18 to 0.23%, over its 0.15%
       line, and M1C, M2C 0.15 to 0.16%
   * - T12
     - MPD1 short of headroom at the cold crossing with a high code
     - Medium
     - VGS(MK1) within 0.1 V of VGS(M1)
     - crossings_refcore_headroom record: at the cold crossing the trimmed
       code is 117, where MK1's margin lies between +8 and -8 mV (codes 112
       and 120); MPD1 keeps 0.69 V. Listed in signoff/pending
   * - U1
     - The drift row fails in some parts under mismatch: 5 of the 30 parts
       of the recorded draw are over 2% (2.02 to 2.26%)
     - High
     - Not fixed. The contributor table traces the spread (the KL copy
       first, then the OTA, the KP copy, M1 against M2 and the comparator's
       pair); the DC table gives 0.68 to 0.89 of the draw's sigma, and
       transient runs at tt and ff_hot show the comparators' bias diode
       MPD2, which a DC table cannot see, moving the drift figures by 0.09
       to 0.26% for one sigma through the comparators' delay. Three attempts are recorded (KL copy at
       twice the area: root sum 0.13%; faster comparators; more CTAT in IBR),
       none of which brings nominal plus three sigma under 2% alone
       (design notes, Drift contributors and Drift attempts)
     - make drift-sensitivity (drift_contributors record, schematic, three
       corners at -40, 27 and 125 C); make mismatch (drift_mismatch record,
       10 samples of seed 31 at each corner, extracted core): nominal plus
       three sigma 2.51, 2.60 and 2.43%; listed in signoff/pending
       (drift-mismatch). The osc record on a new design is not run, since
       the design did not change
   * - U5
     - Drift and supply held a code that the trim search would not choose
       (5 and 118 where the search finds 2 and 120)
     - Low
     - Both benches take the trim search's own guide phase: the guide with
       its 0.3% correction and the secant through a second guide, which is
       the search's first judged code; they print it as code, and the trim
       bench prints it as guided_code beside best_code
     - tests/test_oscbench.py (the guided code is the search's first judged
       code, the correction and the second guide at three or more codes);
       the drift and supply benches of CI; make codes (codes_recorded and
       codes_ci records): the held code is the search's in 28 of 33 parts of
       each draw and one code below it in the other five, listed in the
       design notes (Codes held by drift and supply)
   * - U10
     - The drift budget's nominal line had no lever
     - High
     - The split between nominal and spread comes from the contributor table
       and the recorded draw: at the draw's drift sigma of 0.18 to 0.24% the
       nominal would have to fall to 1.28 to 1.45%, and with the spread
       halved to 1.6 to 1.7%, so both must move. Measured levers: the
       comparators' speed moves the tilt by
       about 1% but not the bow's curvature; IBR's CTAT share lowers the bow
       only with a VTH that the headroom does not allow; the curvature term
       for ROUT's tc2 is not built (design notes, Drift attempts)
     - as U1; the nominal bow is judged by the drift row at each corner in CI
   * - U16
     - CI fails on a slower run: both 1 ms power-up ramps passed signoff's
       30-minute limit with some 14 ngspice processes on 8 cores
     - High
     - CI judges a 200 us ramp at all three corners, and the 1 ms ramp is
       recorded; .ci/run never runs more simulator processes than cores:
       the smaller configurations packed into the cores first, then
       spreadtrim with its -j reduced by the model bench's side-by-side runs
       (model_jobs, since replaced by the pool of D2), the calibration bench
       and the engine flow at one process each (design notes, CI load and the
       power-up ramp)
     - two .ci/run runs on clean clones with an empty HOME, with the longest
       run of each configuration and the whole time in the README's
       bench-time table
   * - U19
     - Holding the search's code in drift and supply would run the search
       twice more (about 3,000 s of CI)
     - Medium
     - The search's guide phase is one function that the trim, drift and
       supply benches share; drift and supply run its one or two short
       guides and no judged run
     - make codes: the trim bench over the recorded draw and CI's, 10
       samples at each corner, with guided_code (what drift and supply hold)
       beside best_code
   * - U20
     - A later draw could replace the spread row's attempt records
     - Medium
     - The three attempts (centring, the mismatch cut, larger KL and KP
       copies) are frozen copies in doc/records/attempts, which no make
       target writes, and the lock's out_of_reach names them
     - signoff's lock item and the spread row, which prints as unmet and
       recorded out of reach; the three files
   * - D1
     - Loop margin with both comparators on vo1 and vbp, and the clock on a
       1 us supply ramp
     - Medium
     - None yet; README and datasheet state where each falls short
     - Not run yet (signoff/pending)
   * - D2
     - CI did not finish commit 5c04d90 within its two hours; a clean-clone
       run took 147 minutes on a slower machine, 3 of 8 cores idle for most
       of it
     - High
     - A pool of cores that the command benches share for side-by-side
       simulations; spreadtrim starts beside the smaller configurations; the
       model bench's whole-oscillator runs at the default tolerance; the
       routpair fault on the tt row alone; osc runs of 36, 26 and 22 us
       (design notes, CI time and the core pool)
     - .ci/run on clean clones of commits a2fd217 and 0da476a (89.9 and 77.7
       minutes, 8 simulator processes at most), with the bench times in the
       README; tests/test_cores.py. The 8,000 CPU-seconds of the plan are not
       met (ci-time in signoff/pending)
