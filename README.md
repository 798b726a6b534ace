# spreadtrim

spreadtrim is a self-calibrating 1 MHz relaxation oscillator for SKY130, the
conversion and wake-up clock of a sensor interface chip. A reverse
current-mode reference core sets both the comparators' threshold (VTH, the
voltage across ROUT) and the current that charges the timing capacitors, so
the period goes as ROUT C and not with the MOS thresholds or the supply. ROUT
has a 7-bit trim of identical res_high_po units, and a SAR calibration engine
(rtl/cal_engine.sv) sets it to within 0.5% of 1 MHz by counting clock cycles
against a 32 MHz reference clock.

The whole oscillator runs at transistor level over corners and mismatch. The
reference core, the OTA, the comparator and the timing cell are drawn by a
klayout.db script, each passes DRC and LVS in its own configuration, and every
whole-oscillator row runs on their extracted netlists; routpair and the latch
stay schematic with estimated wire loads. A real-number SystemVerilog model
(model/spreadtrim_model.sv) takes its parameters from block benches at each
corner and is compared with the whole oscillator; the calibration rows are
judged on the engine around that model. The datasheet is doc/datasheet.md.

## Block diagram

```
 vdd ──┬───────────────────────────────────────────────────────────┐
       │        vo1, vo2                                            │
 en ──►[refcore]────────►[ota]──vx──┐          ich                  │
       │  ▲  ▲   │ ich, vbp          │    ┌──────►[timing]──vc1, vc2──►[comparator] x2
       │  │  └───┼───────────────────┘    │          ▲                     │ set, reset
       │  │      vo1, vo2                 │          └── phi, phib ──[latch]◄┘
 trim[6:0]──►[routpair]                                               └──► clk
```

| Block | File | Contents |
|---|---|---|
| refcore | cells/refcore.spice, layout/refcore.py | pass device MLDO, M1 and M2 (1:8), copies M1C and M2C with lvt cascodes, R1a, R1b, R0, PMOS diodes MPD1 and MPD2 (vbp), charge-current copies into ich, start-up boost into vo2 with a latched release, latched ready, power-down |
| routpair | cells/routpair.spice | ROUT1 and ROUT2, 300 units each, 173 fixed; written by cells/gen_routpair.py |
| ota | cells/ota.spice, layout/ota.py | two-stage Miller OTA with a 200 um2 lvt input pair, bias floor and start-up hold |
| comparator | cells/comparator.spice, layout/comparator.py | lvt preamplifier, hysteresis current steered by the output, mirror second stage, output inverters |
| timing | cells/timing.spice, layout/timing.py | C1 and C2 (four cap_mim_m3_1 units each, common centroid with dummies), lvt steering pair in its own n-well, discharge switches |
| latch | cells/latch.spice | NOR SR latch, enable and ready gating, phase drivers, delayed discharge drives, clock buffer |
| spreadtrim | cells/spreadtrim.spice | top level, two comparators |

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.98 V |
| en | input | enable; low holds the core, comparators and latch off and clk low |
| trim0 to trim6 | input | ROUT code; a set bit adds 2^k units; 52 is nominal |
| clk | output | 1 MHz clock, high while C1 charges |

## Model and calibration

The real-number model (model/spreadtrim_model.sv, Icarus) evaluates the
period equation T = 2 (C VTH / ICH + TD) with VTH = ROUT IBR. ROUT comes per
code from a file, and IBR, ICH, C and TD from a second file per code, each on
a straight line in ROUT between the nominal code and the end of the range on
the same side. en low stops the clock at once, and the first ramp begins
START after en rises.

The model's parameters come from block benches that the bench itself runs
at the corner, through signoff's header and netlist (tools/modelbench.py):

| Parameter | Bench | How |
|---|---|---|
| ROUT per code | benches/routpair_table.sp | DC, 0.9 uA into each half, every code |
| IBR, ICH | benches/model_core.sp | DC of the core with its OTA and routpair; IBR in series with ROUT1, ICH into a node held at the mean V(ich) of the ramps |
| C, TD | benches/model_ramp.sp | transient of the core, timing cell, latch and a comparator on C1 (the second comparator as a load); C from the ramp time with ICH and VTH, TD from C1 reaching vo1 to the phase edge |
| START | benches/model_ramp.sp | en to the first ramp |

The ramp bench runs at codes 0, 52 and 127 and at reltol 1e-4, as the trim
bench's judged runs do, because at the default tolerance the model read 0.3%
fast at ss (design notes, Model). The model bench (row model_agreement) then
runs the model and the whole oscillator from en at codes 0, 52 and 127,
each transient in an ngspice process of its own beside the remaining block
benches, as many at a time as the run's own core and the free cores of CI's
pool allow (tools/cores.py), and prints the worst difference. The whole
oscillator there runs at the default tolerance, where it reads 0.18 to 0.33%
fast against reltol 1e-4, so the figure holds that much of numerical error
(design notes, CI time and the core pool). The calibration bench (rows
calibration_error and calibration_time, tools/calibrationbench.py with
benches/calibration_tb.sv) makes the same block benches at 1.8 V and 27 C,
ramping the end of the range only on the side of the code that the nominal
ramp predicts, and runs the engine around the model for up to 8 ms with
start tied to en. A second model held at code 52 gives the error before
trim. `make model-check` compares the model with the whole oscillator at
codes 26 and 90, between the ramp bench's codes (model_check record, extracted
core, made with the whole oscillator at reltol 1e-4 before it moved to the
default tolerance: within 0.08, 0.09 and 0.18% at tt, ss_cold and ff_hot).

## Calibration engine

The calibration engine (rtl/cal_engine.sv) finds the trim code by a
successive-approximation search that counts clock edges against a 32 MHz
reference (ref_clk, 31.25 ns). osc_clk passes a two-flop synchroniser and an
edge detector, so every counter runs on ref_clk, and rising edges are counted.
A window of 32768 reference cycles (1.024 ms) holds 1024 edges at exactly
1 MHz.

When start rises, trim is set to 64 and the engine waits 2048 cycles (64 us),
longer than the 50 us start-up limit, so that no window sees a settling
clock. Each of seven steps, from bit 6 down to bit 0, sets its bit, waits 256
cycles and counts edges over one window. The bit is kept when the count is
1024 or more, because a clock that runs fast needs a larger ROUT. After
2048 + 7 (256 + 32768) cycles (7.29 ms) the code is latched and done is
asserted. Code and done hold while start stays high. When start falls, done is
released and the engine returns to idle. A latched code is kept there, while a
search that is cut short leaves trim at 64. The next rising edge of start
begins a new search.

The search ends on a code F, and the two codes that bracket the target were
both counted on the way: F at the step of its lowest set bit and F + 1 at the
step of its lowest clear bit. The engine stores the count of the last kept
window and of the last rejected window, which are those two, and latches the
code whose count is nearer 1024 (F on a tie). At F = 127 there is no F + 1,
and 127 is latched. Code 0 is never counted, so at F = 0 its count is taken as
code 1's plus CODE0_STEP (6 counts, since the count goes as 1/ROUT and
1024/173 is 5.9). Code 1 is then latched when its count is 1021 or more, and
code 0 otherwise. The error left is half a code step plus one count of window
phase, about 0.39% at worst.

A window count below 512 or above 2047 (a stopped clock, or one over 2 MHz)
asserts error together with done at the end of that window, and trim returns
to 64 and stays there until start falls. The edge counter saturates at 2048.

rst_n clears every register at once and is released on ref_clk through a
two-flop synchroniser. After reset trim is 64 and done and error are low.
start has its own two-flop synchroniser, so a start held high through a reset
begins a new search when the reset ends.

| Port | Direction | Function |
|---|---|---|
| ref_clk | input | 32 MHz reference clock |
| rst_n | input | asynchronous reset, active low |
| start | input | level; a search begins when it rises, and the engine returns to idle when it falls |
| osc_clk | input | oscillator clock, asynchronous to ref_clk |
| trim[6:0] | output | ROUT code, 64 after reset and until the search moves it |
| done | output | code latched |
| error | output | a window count outside 512 to 2047, asserted with done |

| Register | Bits | Contents |
|---|---|---|
| reset_sync | 2 | release of rst_n on ref_clk |
| start_sync | 2 | start synchroniser |
| osc_sync | 3 | osc_clk synchroniser and edge detector |
| state | 3 | IDLE, WAIT, SETTLE, COUNT, CHOOSE, DONE |
| timer | 15 | cycles left in the wait, the settling time or the window |
| step | 7 | bit under trial, one-hot |
| code | 7 | trial code, then the latched code; drives trim |
| edges | 12 | rising edges in the window |
| count_kept | 11 | count of the last kept window, code F |
| count_rejected | 11 | count of the last rejected window, code F + 1 |
| done, error | 1 each | outputs |

### Engine verification

Three command benches in signoff/spreadtrim.toml judge the engine. None has
corners, because a logic simulation has none and the flow script times its own
two.

engine_bench (benches/engine_bench.sv, run by tools/logicbench.py) simulates
94 engines side by side in Icarus, each around its own copy of
model/spreadtrim_model.sv. The bench writes an ideal ROUT table of 173 + code
units of 2 kohm and gives every model IBR 1.19 uA, ICH 1.8 uA and TD 10 ns,
with C scaled by the case's RC factor (1 gives 1 MHz at code 52). start is
tied to en. The model's START (3 to 18 us) and the time at which start rises
against ref_clk are drawn from a fixed seed (7). The cases are:

- the slow end, RC factor 1.250 to 1.300 in steps of 0.001 (codes 7 to 0)
- the fast end, RC factor 0.745 to 0.780 in steps of 0.001 (codes 127 to 115,
  where 0.745 to 0.749 lie beyond code 127)
- design review R6, an untrimmed 0.76885 MHz, run with TD 0 so that code 0
  just reaches 1 MHz
- design review R7, a model silent for 30, 40 and 50 us after en, with a best
  code of 66
- a stopped clock (en held low) and a clock of 2.5 MHz at code 52, each of
  which must assert error with done and leave trim at 64
- a reset 2.2 ms into a search with start held high, after which the new
  search must find the right code

A normal case must assert done within 8 ms of start (or of the end of the
reset), raise no error, and end on the model's best code from the same table
and parameters. A neighbour of the best code is accepted only when its error
is within 2 counts (0.2%) of the best code's, because a window count lies
within one count of the frequency times the window whatever the window's phase.
Between codes 0 and 1 the bound grows by the difference between CODE0_STEP and
the true step. Where the range reaches 1 MHz the error after trim must be
within 0.5%. The sweep near RC factor 1.295 holds the case that R6 describes,
code 1 at about 1022 counts against code 0. The bench prints failures and one
line for each failing case.

engine_reset (benches/engine_reset.sv) runs the RTL and, beside it, the gate
netlist that Yosys synthesises for sky130_fd_sc_hd (the kit's functional cell
models), through a search, a restart of start, and a second search with a
reset in the middle. Every output bit that is unknown (x or z) at any time
after the first reset ends is counted, and the two outputs are compared on
each falling edge of ref_clk.

engine_flow (flow/engine_flow.py with flow/config.mk and flow/cal_engine.sdc)
runs the stock OpenROAD flow in $FLOW_HOME on platform sky130hd, reading the
RTL with read_slang (SYNTH_HDL_FRONTEND = slang). The clock is 31.25 ns with a
5% derate and 0.25 ns of uncertainty, and the flow repairs at a slow corner
(ss, 100 C, 1.60 V) and a fast one (ff, -40 C, 1.95 V) with a hold margin of
0.1 ns. start, osc_clk and rst_n are false paths, because each enters a
synchroniser. The flow works in engine_flow under $SIGNOFF_DIR (build/engine_flow
when run by `make engine-flow`). The script prints the detailed router's
violation count and the worst setup and hold slack over both corners from
OpenSTA on the final layout with its SPEF, and exits with no figure when the
flow or a report fails.

Icarus binds the model's ROUT_FILE override only to a literal, so both
benches pass the table's name as a macro (ROUT_TABLE).

The figures below come from `signoff sim signoff/spreadtrim.toml BENCH -j 1`
on commit 6954c24 (logic simulation with the real-number model, and the
flow's own layout of the engine; no transistor netlist is involved).
engine_bench took 69 s, engine_reset 22 s and engine_flow 108 s. The CI run of
commit a45b0eb gave the same failures, unknown outputs, violations and slacks.

| Row | Figure | Limit | Result |
|---|---|---|---|
| engine_bench | failing cases of 94 | 0 | 0 |
| engine_bench | worst error after trim where the range reaches 1 MHz (%) | 0.5 | 0.294 |
| engine_bench | latest done after start (ms) | 8 | 7.288 |
| engine_reset | output bits unknown after reset, RTL or netlist | 0 | 0 |
| engine_reset | falling edges where netlist and RTL differ | | 0 |
| engine_route | violations after detailed routing | 0 | 0 |
| engine_setup_slack | worst setup slack, slow and fast (ns) | 0 or more | 20.255 |
| engine_hold_slack | worst hold slack, slow and fast (ns) | 0 or more | 0.092 |

The routed engine has 623 cells (75 flip-flops and 79 hold buffers among them)
on 10605 um2 of die. The planted logic fault (tests/faults/cal_engine_counts_swapped.patch)
stores the kept and rejected counts in each other's registers, and
engine_bench then reports 19 failing cases.

## Results

The figures below come from `.ci/run` on a clean clone of commit a45b0eb on
2026-12-26, whose `signoff run signoff/spreadtrim.toml` ended SIGNOFF OPEN
(only the spread row failed, and it is in signoff/pending) and whose power-up
and four cell configurations ended SIGNOFF PASS. The two CI runs of commits
01a6ab6 and 110d792 (below) gave every figure of signoff/spreadtrim.toml the
same, with the spread row now printed as unmet and recorded out of reach, and
the power-up row at its 200 us ramp comes from them. The drift and supply rows
come from the CI run of commit 56a2246 (clean clone, empty HOME, 8 cores:
47.4 minutes, 12,328 CPU-seconds by time(1), with the worst figure of every
other row the same), where both benches first hold the trim search's code.
The osc rows (function, spread, startup, supply_current, duty and the sample
rows) and model_agreement come from the CI run of commit 0da476a (clean clone,
empty HOME, 8 cores), where the osc runs are 36, 26 and 22 us long and the
model bench compares at the default tolerance; its other rows read as in the
runs above. Whole-oscillator figures use
the extracted layouts of refcore, ota, comparator and timing, with routpair
and the latch as schematic and their wire loads estimated. Model figures come
from the real-number model with its parameters from block benches on the
same netlists in the same run, and the engine figures from logic simulation
and the engine's own layout. Corners are tt (1.8 V, 27 C), ss_cold (ss,
1.6 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap
low).

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| function_typical, frequency at code 52 (MHz) | 0.95 to 1.05, tt | 0.996 | | | met |
| function, frequency at code 52 (MHz) | 0.7 to 1.4 | 0.996 | 0.772 | 1.266 | met |
| spread, untrimmed error over 10 mismatch samples (%) | 20 | 0.00 to 1.54 | 21.5 to 24.1 | 25.3 to 28.3 | unmet, recorded out of reach (three attempts in doc/records/attempts), pending |
| trim_resolution, best code's error at 1.8 V, 27 C (%) | 0.3 | 0.18 (code 51) | 0.04 (code 2) | 0.12 (code 120) | met |
| calibration_error, engine and model at 1.8 V, 27 C (%) | 0.5 | 0.21 (code 50) | 0.007 (code 2) | 0.11 (code 120) | met (model) |
| calibration_time, start to done (ms) | 8 | 7.29 | 7.29 | 7.29 | met (model) |
| model_agreement, model against transistors at codes 0, 52 and 127 (%) | 1 | 0.385 | 0.376 | 0.270 | met (model and extracted core; the whole oscillator at the default tolerance, which reads 0.18 to 0.33% fast, CI runs of a2fd217 and 0da476a) |
| drift, -40 to 125 C, calibrated code (%) | 2 | 1.86 (code 51) | 1.90 (code 2) | 1.88 (code 120) | met (CI run of 56a2246) |
| supply, 1.6 to 1.98 V, calibrated code (%) | 1 | 0.43 | 0.46 | 0.15 | met (CI run of 56a2246) |
| startup, settling after en (us) | 50 | 4.7 | 10.6 | 3.0 | met |
| supply_current (uA) | 70, tt | 18.4 | | | met |
| loop_phase_margin, loop bench at code 52 with the comparators left off vo1 and vbp (deg) | 45 | 65.7 | 78.4 | 54.9 | met on the loop bench, loop sign +1 at all three; with both comparators connected as at the top level the margin is lower at every corner and falls below 45 at ff_hot at the top of the code range, the calibrated code among them, while the loop stays stable (run outside the benches, pending) |
| core_startup, VTH after a 1 ms ramp and after a forced vx pulse (%) | 1 | 0.0002 | 0.0000 | 0.0000 | met |
| duty (%), stretch | 47 to 53 | 49.96 | 49.96 | 49.99 | met |
| jitter, estimate from .noise (%), stretch | 0.1 | 0.088 | 0.076 | 0.093 | met |
| engine_bench, failing cases of 94 | 0 | 0 | | | met |
| engine_reset, outputs unknown after reset, RTL and gate netlist | 0 | 0 | | | met |
| engine_route, violations after detailed routing | 0 | 0 | | | met |
| engine_setup_slack, worst of slow and fast, 5% derate (ns) | 0 or more | 20.255 | | | met |
| engine_hold_slack, worst of slow and fast, 5% derate (ns) | 0 or more | 0.092 | | | met |
| startup_every_sample, worst settling over the spread samples (us), project row | 50 | 6.5 | 12.8 | 3.2 | met |
| clock_integrity, shortest high or low time over the spread samples (% of period), project row | 40 or more | 48.9 | 49.1 | 48.5 | met |
| trim_reach, codes inside 0 to 127 that each tt sample keeps, project row | 8 or more | 48.5 | | | met |
| shutdown_current, supply current with en low over the spread samples (nA), project row | 5000 | 98.6 | 10.0 | 3007 | met |
| clock_rise and clock_fall, 10 to 90% at the clock load (ns), project rows | 0.5 | 0.097, 0.069 | 0.142, 0.086 | 0.086, 0.065 | met |
| power_up_ramp, frequency after a 200 us ramp with en tied high (MHz), project row in powerup.toml | 0.7 to 1.4 | 1.005 | 0.779 | 1.290 | met; 1.007, 0.778 and 1.292 after a 1 ms ramp (rampstart_1ms record) |

The engine rows have no corner of their own: engine_bench and engine_reset
are logic simulations, and the flow times its slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) corners itself. The calibration bench latched code 50
at tt (+0.21%), where the trim search's best code is 51 (-0.18%). The model
puts code 50 at 1026.1 counts a window and code 51 at 1021.9, about two
counts either side of 1024, so the window's phase decides between them.
Before trim the model read -0.62%, -21.2% and +29.0% at the three process
corners at 1.8 V and 27 C.

All three planted faults were caught in the same run: the Miller capacitor's
plate drawn open (loop row), the engine's kept and rejected counts swapped
(engine_bench, 19 failing cases when run alone), and the trim inverter of
bit 5 wired to trim6 (calibration row, 9.2% at tt). The planted layout fault
(tests/faults/discharge_source_on_ich.patch) is caught by LVS in timing.toml.

The drift and supply benches hold the code that the trim search judges first:
the same guide runs at 1.8 V and 27 C, read with the search's 0.3% correction,
and a secant through a second guide where the code lies three or more codes
from the nominal one. They print it, and the trim bench prints it beside its
best code (guided_code and best_code), so `make codes` sets the two side by
side over a draw without running the search in the drift and supply benches.

The drawn cells' own rows, on their extracted netlists: the OTA's phase margin
is 71.9 degrees or more (ota.toml, at least 60), the comparator's hysteresis
13.3 mV or more over 10 mismatch samples at tt (comparator.toml, at least 5), the
core's threshold with its drawn OTA 0.492 to 0.542 V (refcore.toml, 0.47 to
0.57), and the C1 to C2 match 0.13% or less at the corners and over 10
samples at tt (timing.toml, at most 0.5). Each passes DRC in KLayout and Magic and
LVS in netgen. The layouts are pictured in doc/layout.

The jitter row is an estimate from .noise of the threshold, the charge current
and the comparator, with the slope of a real ramp, not a transient noise run.
The runs outside CI (mismatch with another seed, the trim's reach at the
stacked corners, the crossings, the comparator and latch blocks, the model at
codes 26 and 90) are in doc/records. Under mismatch (make mismatch, seed 31,
10 samples at each corner, extracted core) the drift does not hold in every
part: 1.40 to 2.26%, 5 of the 30 over 2%, and nominal plus three sigma 2.43
to 2.60% (listed in signoff/pending; its contributors are in
doc/records/drift_contributors.txt and the design notes); the supply change
stays within 0.58%. The trim search over the same draw leaves 2 of the 10
ss_cold parts at code 0, 1.22 and 1.36% from 1 MHz (make codes; listed).

Bench times from three CI runs, each `.ci/run` on a clean clone with an
empty HOME on a machine with 8 cores (nproc), from the times at which signoff
wrote each run's files (tools/benchtimes.py, which .ci/run prints); a run's
time includes any wait for a core of the pool. The project's CI did not
finish commit 5c04d90 within its two hours; the run below of that commit,
with the old schedule (spreadtrim at -j 5 after the smaller configurations,
the model bench at reltol 1e-4), took 147.1 minutes on a machine that ran the
osc benches 1.36 times slower than for a2fd217. Commit a2fd217 brought the
pool of cores, the smaller configurations beside spreadtrim and the model
bench's comparison at the default tolerance (89.9 minutes); commit 0da476a
aimed the routpair fault at the tt row alone and shortened the osc runs
(77.7 minutes), on a machine that ran trim, drift, supply and the power-up
ramp 1.4 to 1.8 times slower than for a2fd217 but the model bench faster.
In both of the new runs a count of simulator processes every 5 s never went
over 8; the longest run was drift at ff_hot (1,510 s in 0da476a, 84% of
signoff's 30-minute limit, with its three temperatures waiting for pool
cores), and the CPU time stayed at 28,688 and 29,163 s, against the 8,000 of
the plan's budget (listed in signoff/pending as ci-time).

| Configuration | Bench | 5c04d90: runs, longest, sum (s) | a2fd217: runs, longest, sum (s) | 0da476a: runs, longest, sum (s) |
|---|---|---|---|---|
| powerup | rampstart | 3, 777, 1698 | 3, 679, 1555 | 3, 1174, 2467 |
| comparator | comparator_block | 10, 50, 412 | 10, 68, 418 | 10, 65, 421 |
| ota | ota_block | 3, 10, 21 | 3, 10, 20 | 3, 9, 16 |
| refcore | refcore_vth | 3, 3, 7 | 3, 3, 8 | 3, 16, 33 |
| timing | timing_match | 13, 10, 54 | 13, 9, 53 | 13, 11, 57 |
| spreadtrim | calibration | 3, 565, 1365 | 3, 514, 1104 | 3, 795, 1802 |
| spreadtrim | clock_edge | 3, 45, 122 | 3, 38, 102 | 3, 43, 114 |
| spreadtrim | corestart | 3, 109, 274 | 3, 94, 234 | 3, 67, 189 |
| spreadtrim | drift | 3, 1512, 3791 | 3, 1065, 2989 | 3, 1510, 4207 |
| spreadtrim | engine_bench | 1, 140, 140 | 1, 133, 133 | 1, 114, 114 |
| spreadtrim | engine_flow | 1, 259, 259 | 1, 216, 216 | 1, 226, 226 |
| spreadtrim | engine_reset | 1, 35, 35 | 1, 38, 38 | 1, 35, 35 |
| spreadtrim | jitter | 3, 440, 807 | 3, 452, 835 | 3, 257, 519 |
| spreadtrim | loop | 3, 17, 38 | 3, 21, 45 | 3, 15, 30 |
| spreadtrim | model | 3, 1711, 4815 | 3, 1150, 3224 | 3, 741, 2067 |
| spreadtrim | osc | 33, 432, 11931 | 33, 309, 8743 | 33, 389, 7700 |
| spreadtrim | supply | 3, 1397, 3899 | 3, 917, 2475 | 3, 1383, 3979 |
| spreadtrim | trim | 3, 933, 2620 | 3, 755, 1972 | 3, 1298, 3417 |
| spreadtrim, engine fault | engine_bench | 1, 139, 139 | 1, 163, 163 | 1, 118, 118 |
| spreadtrim, Miller fault | loop | 3, 60, 148 | 3, 48, 124 | 3, 19, 55 |
| spreadtrim, routpair fault | calibration | 3, 1155, 2703 | 3, 799, 2141 | 1, 403, 403 |
| whole `.ci/run`, wall (min) | | 147.1 | 89.9 | 77.7 |
| whole `.ci/run`, CPU, user and system (s) | | 37,612 | 28,688 | 29,163 |

## Tools and commands

The project needs `signoff`, the sign-off command of this workplace, with
ngspice, KLayout, Magic and netgen, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts in FLOW_HOME, and the SKY130 kit under PDK_ROOT. Only a
last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | draws the cells, then the whole oscillator at typical, nominal code; prints frequency and supply current |
| `make test` | makes its own venv with pytest under build/, then the measurement scripts' tests and the generated netlist check |
| `make layout` | draws refcore, ota, comparator and timing into build/gds (layout/draw.py); `make plots` renders doc/layout |
| `.ci/run` | installs what it uses, runs `make test` and `make layout`, then `signoff run` on every configuration in signoff/ with no more simulator processes than cores, and prints each configuration's bench times, its own wall time and signoff/pending |
| `make routpair-dc`, `make refcore-dc`, `make disable`, `make clock-edge`, `make ota-block`, `make comparator-block`, `make comparator-offset`, `make latch-block`, `make convergence`, `make sensitivity`, `make drift-sensitivity` | block runs whose output is kept in doc/records; drift-sensitivity weighs each matched group's tilt of the drift at -40, 27 and 125 C (tools/driftsens.py) |
| `make mismatch`, `make trim-reach`, `make crossings`, `make drift-sweep`, `make rampstart-1ms`, `make codes` | long recorded runs outside CI: mismatch draws other than CI's, the trim's reach at the stacked corners, the crossings (benches/crossings.toml), the frequency from -40 to 125 C in eight steps at the drift bench's codes, the whole oscillator from a 1 ms supply ramp at the three corners, and the code that drift and supply hold beside the trim search's over the recorded draw and CI's |
| `make engine-bench`, `make engine-reset`, `make engine-flow` | the engine's Icarus benches and its OpenROAD flow outside signoff, each in its own folder under build/ |
| `make model-check` | the model against the whole oscillator at codes 26 and 90 at the three corners, recorded in doc/records |
| `make lock` | copies the locked limits from the shared lock folder |
| `make datasheet-plots` | installs matplotlib into build/venv and draws doc/plots from a signoff run's folder (`PLOT_RUN`, default build/signoff/spreadtrim) |

Benches are plain ngspice decks in benches/. The trim, drift and supply
benches are commands (tools/oscbench.py) that simulate through signoff's
header and netlist, because each picks trim codes from a routpair DC table
and short guide runs; only the full-length runs at the chosen codes are
judged. Clock figures, including the shortest pulse and the code each part
needs, come from tools/oscmeasure.py, tested in tests/. Every
whole-oscillator run is trap with a 3 ns maximum step (20 ns for the power-up
ramps) and chgtol=1e-16, chosen on the convergence runs, and each stops once
its figures are made (design notes, Integration method and step, Run
lengths).

The power-up ramp row has its own configuration, signoff/powerup.toml, with
the same cells and drawn layouts as signoff/spreadtrim.toml (both, and
benches/crossings.toml, include signoff/oscillator.common.toml). Its bench,
benches/rampstart.sp, ties en to the supply through 10 kOhm while the supply
rises from 0 V, so the core, the OTA and the latch wake together from a low
supply; it shows that the clock starts on its own, at what supply, and ends at
its frequency once the supply has settled (the post script fails unless the
final 20 periods all lie after the ramp). CI judges a 200 us ramp at the
three corners; the 1 ms ramp is recorded at the three corners (make
rampstart-1ms), because its runs take 10 to 17 minutes each. The core's own
1 ms ramp (corestart, core_startup row) stays in CI.

.ci/run never runs more simulator processes than the machine has cores
(nproc). Every bench run is one process of one thread, which signoff counts
in its -j. On 6 cores or more .ci/run sets two cores aside as a pool (one on 3
to 5 cores, none below), as lock files in build/core-pool named by the
environment variable SPREADTRIM_CORE_POOL, and runs spreadtrim with -j of the
other cores. A command bench that has simulations which do not wait on each
other (drift's three temperatures, supply's three supplies, the model and
calibration benches' block benches and whole-oscillator runs) runs the first
in its own core and the others only while it holds a free pool core
(tools/cores.py); without the pool they run one at a time with the same
figures. The smaller configurations run first on the pool's cores, packed
into them, while .ci/run holds the pool and spreadtrim starts beside them;
then .ci/run frees the pool. The engine flow runs on one thread.

Each drawn cell has its own configuration (signoff/refcore.toml, ota.toml,
comparator.toml, timing.toml) with the three corners, one row on that block,
DRC in KLayout and Magic, LVS in netgen and a capacitance-only extraction. The
planted layout fault (tests/faults/discharge_source_on_ich.patch) is in
timing.toml.

Design notes are in doc/design_notes.rst, the review table in
doc/design_review.rst, the block records in doc/records, and the datasheet in
doc/datasheet.md.
