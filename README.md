# spreadtrim

spreadtrim is a self-calibrating 1 MHz relaxation oscillator for SKY130, the
conversion and wake-up clock of a sensor interface chip. A reverse
current-mode reference core sets both the comparators' threshold (VTH, the
voltage across ROUT) and the current that charges the timing capacitors, so
the period goes as ROUT C and not with the MOS thresholds or the supply. ROUT
has a 7-bit trim of identical res_high_po units; a SAR calibration engine,
still to be built, will set it to within 0.5% of 1 MHz by counting clock
cycles against a reference clock.

The whole oscillator exists as first-cut transistor schematics. The engine,
its real-number model and the layout are not built yet (see signoff/pending).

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
| refcore | cells/refcore.spice | pass device MLDO, M1 and M2 (1:8), copies M1C and M2C with lvt cascodes, R1a, R1b, R0, PMOS diodes MPD1 and MPD2 (vbp), charge-current copies into ich, start-up, latched ready, power-down |
| routpair | cells/routpair.spice | ROUT1 and ROUT2, 300 units each, 173 fixed; written by cells/gen_routpair.py |
| ota | cells/ota.spice | two-stage Miller OTA with lvt input pair, bias floor and start-up hold |
| comparator | cells/comparator.spice | lvt input pair, mirror second stage, output inverter |
| timing | cells/timing.spice | C1 and C2 (four cap_mim_m3_1 units each), lvt steering pair in its own n-well, discharge switches |
| latch | cells/latch.spice | NOR SR latch, enable and ready gating, phase drivers, clock buffer |
| spreadtrim | cells/spreadtrim.spice | top level, two comparators |

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.98 V |
| en | input | enable; low holds the core, comparators and latch off and clk low |
| trim0 to trim6 | input | ROUT code; a set bit adds 2^k units; 52 is nominal |
| clk | output | 1 MHz clock, high while C1 charges |

## Results

RESULTS_TABLE

## Tools and commands

The project needs `signoff`, the sign-off command of this workplace, with
ngspice and the SKY130 kit under PDK_ROOT. Only a last line of SIGNOFF PASS
from `signoff run` is signed off; SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | whole oscillator at typical, nominal code; prints frequency and supply current |
| `make test` | what CI runs before signoff: the measurement scripts' tests and the generated netlist check |
| `.ci/run` | installs what it uses, runs `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make routpair-dc`, `make disable`, `make ota-block`, `make comparator-block` | block runs whose output is kept in doc/records |
| `make lock` | copies the locked limits from the shared lock folder |

Benches are plain ngspice decks in benches/. The trim, drift and supply
benches are commands (tools/oscbench.py) that simulate through signoff's
header and netlist, because each picks trim codes from a routpair DC table
and a first oscillator run. Clock figures come from tools/oscmeasure.py,
tested in tests/.

Design notes are in doc/design_notes.rst and the review table in
doc/design_review.rst.
