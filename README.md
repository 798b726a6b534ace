# spreadtrim

spreadtrim is a self-calibrating 1 MHz relaxation oscillator for SKY130, the
conversion and wake-up clock of a sensor interface chip. A reverse
current-mode reference core sets both the comparators' threshold (VTH, the
voltage across ROUT) and the current that charges the timing capacitors, so
the period goes as ROUT C and not with the MOS thresholds or the supply. ROUT
has a 7-bit trim of identical res_high_po units; a SAR calibration engine,
still to be built, will set it to within 0.5% of 1 MHz by counting clock
cycles against a reference clock.

The whole oscillator runs at transistor level over corners and mismatch. The
reference core, the OTA, the comparator and the timing cell are drawn by a
klayout.db script, each passes DRC and LVS in its own configuration, and every
whole-oscillator row runs on their extracted netlists; routpair and the latch
stay schematic with estimated wire loads. The engine and its real-number model
are not built yet (see signoff/pending).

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

## Results

All figures below come from the schematic: `signoff run signoff/spreadtrim.toml`
on 2026-12-25 at commit 7c320e4, whose verdict was SIGNOFF OPEN (every failing
item is in signoff/pending). Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V,
-40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap low).

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| function_typical, frequency at code 52 (MHz) | 0.95 to 1.05, tt | 0.999 | | | met |
| function, frequency at code 52 (MHz) | 0.7 to 1.4 | 0.999 | 0.766 | 1.317 | met |
| spread, untrimmed error with 10 mismatch samples (%) | 20 | 1.6 to 42.9 over all 30 samples | | | unmet, pending |
| trim_resolution, best code's error at 1.8 V, 27 C (%) | 0.3 | 0.050 (code 52) | 0.065 (code 2) | 0.045 (code 125) | met |
| drift, -40 to 125 C, calibrated code (%) | 2 | 1.18 | 1.55 | 0.86 | met |
| supply, 1.6 to 1.98 V, calibrated code (%) | 1 | 0.52 | 0.83 | 0.12 | met |
| startup, settling after en (us) | 50 | 1.9 | 10.4 | 1.7 | met |
| supply_current (uA) | 70, tt | 24.6 | | | met |
| loop_phase_margin (deg) | 45 | 69.6 | 72.9 | 68.0 | met, loop sign +1 at all three |
| core_startup, VTH after a 1 ms ramp and after a forced vx pulse (%) | 1 | 0.0000 | 0.0000 | 0.0000 | met |
| duty (%), stretch | 47 to 53 | 50.0 | 50.0 | 50.0 | met |
| jitter, estimate from .noise (%), stretch | 0.1 | 0.071 | 0.064 | 0.080 | met |
| power_up_ramp, frequency after a 1 ms ramp with en tied high (MHz), project row | 0.7 to 1.4 | 1.014 | 0.771 | not in CI | met at tt and ss_cold |
| model_agreement, calibration_error, calibration_time, engine rows | | | | | not built, pending |

The untrimmed error at the nominal code is 0.10% at tt, -23.4% at ss_cold and
+31.7% at ff_hot; the trim covers both ends (codes 2 and 125). The jitter row is
an estimate from .noise of the threshold and the slope of a real ramp, not a
transient noise run.

Bench times from the same run, taken from the times at which signoff wrote each
run's files (tools/benchtimes.py); the whole run took 19.5 minutes on 8 cores.

| Bench | Runs | Longest run (s) | Sum of runs (s) |
|---|---|---|---|
| corestart | 3 | 43 | 125 |
| drift | 3 | 373 | 876 |
| jitter | 3 | 9 | 26 |
| loop | 3 | 4 | 10 |
| osc | 33 | 168 | 4188 |
| rampstart | 2 | 373 | 630 |
| supply | 3 | 257 | 750 |
| trim | 3 | 262 | 593 |

The planted circuit fault (tests/faults/miller_plate_open.patch, the OTA's
Miller capacitor plate drawn short of the output so that it is left open) is
built by `make layout` in a copy of the project; the loop row fails with it.

## Tools and commands

The project needs `signoff`, the sign-off command of this workplace, with
ngspice, KLayout, Magic and netgen and the SKY130 kit under PDK_ROOT. Only a
last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | draws the cells, then the whole oscillator at typical, nominal code; prints frequency and supply current |
| `make test` | makes its own venv with pytest under build/, then the measurement scripts' tests and the generated netlist check |
| `make layout` | draws refcore, ota, comparator and timing into build/gds (layout/draw.py); `make plots` renders doc/layout |
| `.ci/run` | installs what it uses, runs `make test` and `make layout`, then `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make routpair-dc`, `make refcore-dc`, `make disable`, `make ota-block`, `make comparator-block`, `make latch-block`, `make convergence`, `make sensitivity` | block runs whose output is kept in doc/records |
| `make mismatch`, `make trim-reach`, `make crossings` | long recorded runs outside CI: mismatch draws other than CI's, the trim's reach at the stacked corners, and the crossings (benches/crossings.toml) |
| `make lock` | copies the locked limits from the shared lock folder |

Benches are plain ngspice decks in benches/. The trim, drift and supply
benches are commands (tools/oscbench.py) that simulate through signoff's
header and netlist, because each picks trim codes from a routpair DC table
and a first oscillator run. Clock figures, including the shortest pulse and
the code each part needs, come from tools/oscmeasure.py, tested in tests/.
Every simulation runs trap with a 3 ns maximum step and chgtol=1e-16, chosen
on the convergence runs in doc/design_notes.rst.

Each drawn cell has its own configuration (signoff/refcore.toml, ota.toml,
comparator.toml, timing.toml) with the three corners, one row on that block,
DRC in KLayout and Magic, LVS in netgen and a capacitance-only extraction. The
planted layout fault (tests/faults/discharge_source_on_ich.patch) is in
timing.toml.

Design notes are in doc/design_notes.rst, the review table in
doc/design_review.rst, and the block records in doc/records.
