# spreadtrim datasheet

spreadtrim is a 1 MHz relaxation oscillator for SKY130 with a 7-bit trim and a
start-up calibration engine. It is the conversion and wake-up clock of a
sensor interface chip. The calibration sets the clock within 0.5% of 1 MHz at
1.8 V and 27 C, after which the frequency must hold within 2% over -40 to
125 C and within 1% over a 1.6 to 1.98 V supply.

## Description

A reverse current-mode reference core sets both the comparator threshold and
the charge current. Subthreshold nfet_01v8 devices give a CTAT current
(VGS/R1) and a PTAT current (n VT ln(8)/R0), and both flow into ROUT with no
mirror between them. A two-stage Miller OTA servoes the core's pass device
until its two outputs (vo1, vo2) are equal. The voltage across ROUT is the
threshold VTH. Copies of the CTAT and PTAT currents, with the PTAT share
scaled by KP, charge the timing capacitors. R1, R0 and ROUT are all
res_high_po, so the period goes as ROUT C, and KP is set so that the charge
current's temperature coefficient follows ROUT's.

C1 and C2 (cap_mim_m3_1, 1.68 pF each) charge in turn. Two comparators
compare their voltages with VTH, both taking the threshold from vo1 so that
the OTA's offset does not move the duty cycle. Each comparator has about
13 mV of hysteresis at tt from a current that its output steers into the
preamplifier node. A NOR SR latch steers the charge current, discharges the
idle capacitor some 18 to 42 ns after each phase change, and drives clk. clk
is high while C1 charges.

ROUT1 and ROUT2 are each 173 fixed and 127 trim units of about 2 kOhm. Bit k
of the trim code adds 2^k units, so ROUT spans 0.769 to 1.333 of its nominal
225 units. Code 52 centres the clock at tt. The calibration engine
counts clk cycles against a 32 MHz reference clock and sets the code by a
successive-approximation search (see Calibration).

With en low the core, the OTA, the comparators and the latch are off, the
OTA's Miller capacitor is held at its working voltage, both capacitors are
discharged and clk is low. When en rises the core starts with a boost, a
latched ready signal releases the latch once the PTAT copy has passed about a
quarter of its working value, and the first clock edge follows.

```
 vdd ──┬───────────────────────────────────────────────────────────┐
       │        vo1, vo2                                            │
 en ──►[refcore]────────►[ota]──vx──┐          ich                  │
       │  ▲  ▲   │ ich, vbp          │    ┌──────►[timing]──vc1, vc2──►[comparator] x2
       │  │  └───┼───────────────────┘    │          ▲                     │ set, reset
       │  │      vo1, vo2                 │          └── phi, phib ──[latch]◄┘
 trim[6:0]──►[routpair]                                               └──► clk
 ref_clk, start ──►[cal_engine] ──► trim[6:0], done, error
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.6 to 1.98 V |
| vss | supply | ground |
| en | input | enable, active high. Low stops the clock at once and holds clk low |
| trim0 to trim6 | input | ROUT code at CMOS levels, bit k adds 2^k units. Code 52 is nominal |
| clk | output | 1 MHz clock, rail to rail |

The calibration engine (cal_engine) is a separate synthesised block in the
reference clock's domain.

| Port | Direction | Function |
|---|---|---|
| ref_clk | input | 32 MHz reference clock |
| rst_n | input | reset, active low |
| start | input | starts a calibration |
| osc_clk | input | clk of the oscillator, synchronised inside |
| trim[6:0] | output | code to the oscillator's trim inputs |
| done | output | the code is latched |
| error | output | a count was out of range, and the code stayed at its start value |

## Operating conditions

| Condition | Value |
|---|---|
| Supply (vdd) | 1.6 to 1.98 V |
| Junction temperature | -40 to 125 C |
| clk load | one sky130_fd_sc_hd__dfxtp_1 clock pin and 10 fF of wire |
| en drive in the testbenches | 10 kOhm source, 2 ns edges |
| Trim inputs in the testbenches | held at 0 or vdd during each run |

The figures below are taken at three corners. Every whole-oscillator run
drives en and loads clk as in the table above.

| Corner | Process | Supply | Temperature | res_high_po, cap_mim_m3_1 |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.6 V | -40 C | high |
| ff_hot | ff | 1.98 V | 125 C | low |

## Runs

Each figure names one of the runs below. Unless a run says otherwise, refcore,
ota, comparator and timing are simulated from their extracted layouts
(capacitance only, Magic) and routpair and the latch as schematic with
estimated wire loads. Mismatch samples 1 to 10 of the CI draw use the ngspice
seeds 1 to 10. Note that signoff labels every row of the models configuration
"on the schematic", although its whole-oscillator netlists hold the
extracted cells.

| Run | Made by | Samples |
|---|---|---|
| A | `signoff run signoff/spreadtrim.toml` in CI on a clean clone of commit a45b0eb (osc, trim, drift, supply, jitter, clock_edge, model and calibration benches, and the engine's benches and flow) | osc: nominal and samples 1 to 10 at each corner; other benches nominal |
| B | the clock_edge bench of run A (also `make clock-edge`, doc/records/clock_edge.txt): the latch as schematic, the drawn timing cell extracted, set and reset driven through 2 kOhm with 0.3 ns edges, 5 ps step | nominal |
| C | `make mismatch` (drift_mismatch and supply_mismatch records), each part at the code that the trim search judges first | 10 samples, seed 31, at tt, ss_cold and ff_hot |
| K | `signoff run signoff/spreadtrim.toml` in CI on a clean clone of commit 56a2246: the drift and supply benches at the trim search's code; the worst figure of every other row as in run A | nominal |
| J | `make codes` (codes_recorded and codes_ci records): the trim bench at 1.8 V and 27 C, printing the code that drift and supply hold (guided_code) beside the search's best code | 10 samples of seed 31 (the draw of run C) and of CI's draw, at each corner |
| D | `make trim-reach` (trim_reach record), osc bench at 1.8 V and 27 C | 10 samples, seed 31, at ss_cold and ff_hot processes |
| E | `make disable` (disable record) | nominal, tt |
| F | `signoff run signoff/powerup.toml` in the CI runs of commits 01a6ab6 and 110d792 (rampstart bench, 200 us supply ramp), the same figures in both | nominal, tt, ss_cold and ff_hot |
| I | `make rampstart-1ms` (rampstart_1ms record): the rampstart bench with a 1 ms supply ramp | nominal, tt, ss_cold and ff_hot |
| G | the model and calibration benches of run A: the real-number model with its parameters from block benches on the same netlists, and the engine around it in Icarus | nominal |
| L | the model bench in CI on clean clones of commits a2fd217 and 0da476a, the same figures in both: the model with its block benches at reltol 1e-4 against the whole oscillator at the default tolerance, which reads 0.18 to 0.33% fast against reltol 1e-4 (design notes, CI time and the core pool) | nominal |
| H | `make drift-sweep` (drift_sweep bench, drift_sweep records): the osc deck at the code that run A's drift bench held, one run at each of -40, -20, 0, 27, 50, 75, 100 and 125 C at the corner's supply | nominal |

The osc bench's 3 ns step crosses a clock edge in one step, so the edges come
from run B. A check run outside CI, the osc deck at tt with breakpoints every
10 ps for 60 ns either side of a falling and a rising edge near 20 us, gave
69.4 and 97.2 ps on the whole oscillator with the extracted core, against 69.5
and 97.3 ps in run B.

## Electrical characteristics

Typical is the tt corner without mismatch. Minimum and maximum are taken over
the three corners and, where the run has them, the mismatch samples. The
limit is the specification's unless the row says "project" (a row of
signoff/spreadtrim.toml) or "stretch".

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Frequency before trim | code 52 | 0.758 | 0.996 | 1.283 | MHz | 0.7 to 1.4 | A |
| Error before trim | code 52, from 1 MHz | -24.2 | -0.40 | +28.3 | % | within 20, **not met** | A |
| Error after trim | trim search, 1.8 V, 27 C | -0.18 | -0.18 | +0.12 | % | within 0.3 | A |
| Drift | -40 to 125 C from 27 C, code held | | 1.86 | 1.90 | % | 2 | K |
| Drift under mismatch | as above | 1.40 | | 2.26 | % | 2, **not met** by 5 of 30 parts | C |
| Supply sensitivity | 1.6 to 1.98 V from 1.8 V, code held | 0.12 | 0.43 | 0.58 | % | 1 | K, C |
| Start-up | en to within 1% of the final frequency | 2.9 | 4.7 | 12.8 | us | 50 | A |
| Supply current, running | clk at its load | 11.2 | 18.4 | 32.0 | uA | 70 at typical | A |
| Shutdown current | en low | 9.5 | 97.6 | 3007 | nA | 5000, project | A |
| clk rise time | 10 to 90% | 0.086 | 0.097 | 0.142 | ns | 0.5, project | B |
| clk fall time | 90 to 10% | 0.065 | 0.069 | 0.086 | ns | 0.5, project | B |
| Duty cycle | | 49.64 | 49.97 | 50.56 | % | 47 to 53, stretch | A |
| Shortest high or low time | after the first period | 48.5 | 49.1 | | % of period | 40, project | A |
| Cycle jitter | estimate from .noise | 0.076 | 0.088 | 0.093 | % of period | 0.1, stretch | A |
| Frequency after a 200 us supply ramp | en tied to vdd, mean of 20 periods after the ramp | 0.779 | 1.005 | 1.290 | MHz | 0.7 to 1.4, project | F |
| Supply at the first clock edge, 200 us ramp | en tied to vdd | 1.18 | 1.31 | 1.50 | V | | F |
| Frequency after a 1 ms supply ramp | en tied to vdd | 0.778 | 1.007 | 1.292 | MHz | 0.7 to 1.4, project row at 200 us | I |
| Supply at the first clock edge, 1 ms ramp | en tied to vdd | 1.10 | 1.14 | 1.26 | V | | I |
| Calibration error | engine and model, 1.8 V, 27 C | 0.007 | 0.21 | 0.21 | % | 0.5 | G |
| Calibration time | start to done | 7.29 | 7.29 | 7.29 | ms | 8 | G |
| Model agreement | model frequency against transistors, codes 0, 52 and 127 | 0.270 | 0.385 | 0.385 | % | 1 | L |

The jitter is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so the jitter bench combines the .noise of
the threshold, the comparator and the charge current with the slope of a real
ramp.

## Figures at each corner

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Frequency at code 52 (MHz) | 0.996 | 0.772 | 1.267 | A |
| Frequency at code 52 over 10 samples (MHz) | 0.984 to 1.009 | 0.758 to 0.784 | 1.252 to 1.283 | A |
| Error before trim, code 52 (%) | -0.40 | -22.8 | +26.7 | A |
| Error before trim over 10 samples (%) | -1.58 to +0.93 | -24.2 to -21.6 | +25.2 to +28.3 | A |
| Code found by the trim search at 1.8 V, 27 C | 51 | 2 | 120 | A |
| Error after trim at 1.8 V, 27 C (%) | -0.18 | +0.04 | +0.12 | A |
| Half a code step at that code (%) | 0.22 | 0.28 | 0.17 | A |
| Drift, -40 to 125 C at the corner's supply (%) | 1.86 (code 51) | 1.90 (code 2) | 1.88 (code 120) | K |
| Supply change, 1.6 to 1.98 V at the corner's temperature (%) | 0.43 | 0.52 | 0.17 | A |
| Start-up, nominal and worst sample (us) | 4.7, 6.5 | 9.3, 12.8 | 3.0, 3.2 | A |
| Supply current running, nominal (uA) | 18.4 | 13.0 | 31.2 | A |
| Supply current running over 10 samples (uA) | 16.2 to 19.1 | 11.2 to 13.6 | 28.9 to 32.0 | A |
| Shutdown current, nominal (nA) | 97.6 | 9.7 | 2875 | A |
| Shutdown current over 10 samples (nA) | 97.3 to 98.6 | 9.5 to 10.0 | 2792 to 3007 | A |
| clk rise time, 10 to 90% (ns) | 0.097 | 0.142 | 0.086 | B |
| clk fall time, 90 to 10% (ns) | 0.069 | 0.086 | 0.065 | B |
| Duty cycle, nominal (%) | 49.97 | 49.96 | 49.97 | A |
| Cycle jitter estimate (%) | 0.088 | 0.076 | 0.093 | A |

The drift and supply benches hold the code that the trim search judges
first: the same guide runs at 1.8 V and 27 C, read with the search's 0.3%
correction, and a secant through a second guide where the code lies three
or more codes from the nominal one. At the three corners that is the code
the search ends on (51, 2 and 120). Over run J's samples it differs from the
search's best code by one code in 5 of 33 parts of each draw, always one
code below it (design notes, Codes held by drift and supply). The drift figure also scatters by about 0.05% either way with the
final window that the bench averages, against margins to 2% of 0.14, 0.10
and 0.12% at tt, ss_cold and ff_hot (run K).

## Frequency before and after trim

Before trim the frequency follows the RC product of res_high_po and
cap_mim_m3_1, which spans more than 20% either side of typical at the kit's
corners. No centring of the nominal code brings both ss_cold and ff_hot
inside 20%, so the untrimmed spread is out of reach and stays unmet.

![Error at code 52 before trim, each mismatch sample (dots) and the nominal part (circle), with the 20% limit dashed. Run A, osc bench, extracted core.](plots/spread.png)

After trim the error at 1.8 V and 27 C is at most 0.18%, against 0.3% for
the best code and 0.5% for the engine's search. The trim step is one unit,
0.44% of the nominal ROUT, and the worst half step is 0.29% at code 0.

![Frequency against trim code at 1.8 V and 27 C. Lines are each corner's ROUT table (DC run of routpair in the trim bench's folder) scaled through the trim search's judged run (dot), which assumes that the period scales with ROUT. The crosses are the trim search's guide runs at code 52, which read about 0.3% fast. Run A, trim bench, extracted core.](plots/frequency_code.png)

## Trim reach at the stacked corners

The trim is chosen at 1.8 V and 27 C. At the stacked RC corners the nominal
part needs code 2 (ss, res and cap high) or 120 (ff, res and cap low), which
leaves little range for mismatch. Run D estimated the code that each
sample needs from its frequency at code 52: the ss samples need codes 1.1 to
6.9 and the ff samples 112 to 122 when the period is taken to scale with
ROUT alone, or about 115 to 125 at ff once the fixed share of the period is
allowed for. That estimate is too kind at ss. Run J's trim search over the
same draw lands two of the ten ss samples (samples 6 and 8, which run D put
at codes 1.1 and 1.2) on code 0 with 1.36% and 1.22% left after trim,
against the trim row's 0.3%, because the comparator's delay, a larger share
of the period at ss, does not scale with ROUT. So 2 of 10 parts at the slow
stacked corner cannot be trimmed to 0.3% (listed in signoff/pending,
trim-reach-ss). Every other part of that draw, at the three corners, was
trimmed within 0.27%. At tt every one of the 10 CI samples keeps at least 48.5 codes
from either end of the range (run A, trim_reach row, limit 8).

## Temperature and supply

![Frequency against temperature at each corner's supply, at the code that the drift bench holds. Lines are run H, circles run A's drift bench at -40, 27 and 125 C. Extracted core.](plots/frequency_temperature.png)

The temperature curve is a bow. ROUT's second-order coefficient leaves about
0.8% that the linear PTAT weight cannot remove. The sweep of run H puts the
peak between 27 and 50 C, and no swept temperature lies further from the
27 C value than -40 C or 125 C, so the three temperatures of the drift bench
give the drift figure. Run H repeats run A's drift frequencies at -40, 27
and 125 C to the six digits printed.

![Frequency against supply at each corner's temperature, at the code that the supply bench holds. Run A, supply bench, extracted core.](plots/frequency_supply.png)

## Start-up

After en rises the core starts with a boost, the OTA's Miller capacitor
already holds its working voltage, and the latch waits for the latched ready
signal. The first clock edge follows 2.9 us after en at tt (8.2 us at
ss_cold and 1.6 us at ff_hot), and the frequency is within 1% of its final
value after 4.7 us (run A). VTH settles more slowly, to within 1 mV after
16.7 us, because it is measured against the end of a 32 us run. At the moment
en rises, vo1 dips to about -0.55 V for some 100 ns (visible in the middle
plot), which forward biases the junctions on vo1; this is listed as not met
below. A supply ramp from 0 V with en tied to vdd also starts the clock at
all three corners. On a 200 us ramp the first edge comes at 1.18 to 1.50 V
(run F) and on a 1 ms ramp at 1.10 to 1.26 V (run I), and on these two ramps
the clock runs at its frequency once the supply has settled. At ff_hot they
give short periods and a runt while the supply is still below 1.6 V. A 1 us
ramp is in none of the runs above. Run outside them, it still starts the
clock within the start-up limit at every corner, but at ff_hot the clock
gives short high and low times after the supply has settled, and at tt and
ss_cold one early clk pulse comes during the ramp, before the clock proper
starts. Both are listed below.

![Start-up at tt. clk and en (top), VTH at vo1 (middle) and the supply current averaged over each clock period (bottom). The dashed line is the start-up figure. Run A, osc bench, tt, nominal, extracted core.](plots/startup.png)

## Shutdown and disable

With en low the supply current is 98 nA typical. It falls to 10 nA at ss_cold
and rises to 3.0 uA at ff_hot, the 125 C corner. The figure is the mean
supply current from the start of the osc run until en first moves, 2 us later.
A transient starts from its DC operating point, and with en low that point is
static, so this mean equals a DC run with en low. In the nominal runs it
agrees with ngspice's initial solution to 0.01% at every corner, and the
measurement fails if the two halves of the interval differ by more than 5%.

en low stops the clock at once and does not wait for the end of a phase. A
disable in the low phase leaves clk low. A disable in the high phase cuts the
last high pulse short: in run E, en falling 201 ns after a rising edge left a
last pulse of 201.7 ns against the usual 502.6 ns. A clocked receiver must
therefore accept a last pulse of any width when en falls, or gate the clock
itself. When en rises again the oscillator starts as described under
Start-up.

## Calibration

The engine runs from a 32 MHz reference clock (31.25 ns), so a counting
window of 32768 reference cycles lasts 1.024 ms. clk passes a two-flop
synchroniser and an edge detector, so every counter is in the reference
domain. After start the engine waits 2048 reference cycles (64 us), longer
than the start-up limit. Each step of the search sets one trim bit, waits 256
reference cycles, counts clk edges for one window and keeps the bit if the
count is 1024 or more. The two codes that bracket 1 MHz are both counted
during the search, and the engine keeps the one whose count is nearer 1024.
A count below 512 or above 2047 in any window sets error with done and leaves
the code at its start value. The search takes 7.29 ms.

The calibration figures come from the real-number model of the oscillator,
whose parameters come from block benches at the same corner, with the engine
around it.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Code latched by the engine at 1.8 V, 27 C | | 50 | 2 | 120 | G, model |
| Error before calibration, code 52, 1.8 V, 27 C (%) | | -0.62 | -21.2 | +29.0 | G, model |
| Error after calibration, 1.8 V, 27 C (calibration.error_pct, %) | 0.5 | +0.21 | +0.007 | +0.11 | G, model |
| Start to done (calibration.done_ms, ms) | 8 | 7.29 | 7.29 | 7.29 | G, model |
| Model against transistors, worst of codes 0, 52 and 127 (model.agreement_pct, %) | 1 | 0.385 | 0.376 | 0.270 | L, model and extracted core |
| Model against transistors at codes 26 and 90 (%) | | 0.083 | 0.088 | 0.181 | model_check record, model and extracted core, whole oscillator at reltol 1e-4 (made before run L) |

## Layout

refcore, ota, comparator and timing are drawn by a klayout.db script and each
passes DRC in KLayout and Magic and LVS in netgen. C1 and C2 are four units
each in a common-centroid array with dummies, M1 and M2 sit in a
common-centroid array, and the ratio devices are interdigitated. routpair and
the latch are not drawn yet, so the block's total area is not known.

| Cell | Width (um) | Height (um) | Instances |
|---|---|---|---|
| refcore | 918.7 | 242.9 | 1 |
| ota | 854.9 | 103.1 | 1 |
| comparator | 43.4 | 43.9 | 2 |
| timing | 113.4 | 64.0 | 1 |

![refcore](layout/refcore.png)
![ota](layout/ota.png)
![comparator](layout/comparator.png)
![timing](layout/timing.png)

## Figures not met

The items below stand in signoff/pending.

| Item | State |
|---|---|
| Untrimmed error within 20% | out of reach at the kit's corners: -24.2 to +28.3% over run A's samples |
| Untrimmed sigma, design rule of 1% | 1.03%, 1.33% and 0.97% at tt, ss_cold and ff_hot (make mismatch, seed 31, 30, 20 and 20 samples); the comparator's 5.6 mV offset sigma is the largest line |
| Drift within 2% under mismatch | 1.40 to 2.26% over 30 parts at tt, ss_cold and ff_hot, 5 of them over 2%, and nominal plus three sigma 2.51, 2.60 and 2.43% (run C); the contributors and three attempts are in the design notes (Drift contributors, Drift attempts) |
| Crossings | the whole oscillator trimmed at 1.8 V and 27 C and then run at the crossings is not run yet; at ff, 125 C, 1.6 V with res and cap high the clock reads 0.981 MHz at code 0, so a trim there cannot reach 1 MHz |
| Enable transient | when en rises, vo1 dips to about -0.55 V for some 100 ns, because the OTA's inner nodes float up while en is low and fall through the input pair's gate capacitance at enable; the clock still starts within the start-up limit (design notes, Enable transient on vo1) |
| Clock while the supply ramps | on the 200 us and 1 ms ramps (runs F and I, read from their waveforms) the clock at ff_hot starts below 1.6 V with vo1 near 0 V and gives short periods and a runt (4.4 ns high at 1.27 V on the 200 us ramp, 7.1 ns high at 1.56 V on the 1 ms ramp), and tt and ss_cold keep 40% or more. On a 1 us ramp (run outside runs F and I, not recorded) the clock at ff_hot gives short high and low times after the supply has settled, and at tt and ss_cold one early clk pulse comes during the ramp, before the clock proper starts |
| Trim at the slow stacked corner | 2 of 10 ss_cold parts of seed 31 end on code 0 with 1.36 and 1.22% left after trim, against 0.3% (run J) |
| Cascode headroom at the cold crossing | MK1 sits at the edge of saturation near the trimmed code (about +8 to -8 mV) |
