# Ouray-Trip

Ouray-Trip is a trimmed undervoltage-lockout hard macro for IHP SG13G2. It watches the 3.3 V I/O rail of the die, which is also its only supply, and holds `rst_n` low until the rail rises through 2.90 V. Below a falling trip about 125 mV lower (127 mV at tt in the sign-off run below) it asserts `rst_n` again. A 5-bit trim code in steps of about 12 mV centres the rising trip, and an on-die engine finds that code with the rail held at 2.90 V.

The reference and the comparator are one stage. An npn13G2 pair with a 4:1 emitter ratio is biased from a tap of an rppd divider, and its two branch currents are compared through a degenerated PMOS mirror. The trip falls where the tap reaches the pair's balance voltage VB* (1.026 V at tt in the core balance run of `make runs`), so the rising trip is VB* times the divider ratio. The core follows the bandgap comparator of *Design of a high-precision undervoltage lockout circuit with an anti-false-flip function* (Journal of Central South University, Science and Technology, 2017), section 2.2, and the supply detector has the role of that paper's anti-false-flip circuit (section 2.1).

This is the second cut. The bandgap comparator core is drawn, and every row of the macro simulates its extracted layout, while the other blocks are still schematic with estimated wire loads between them.

## Block diagram

```
 VDD (2.4-3.6 V) ─┬──────────────────┬───────────────────┬───────────────────┐
                  │                  │                   │                   │
        ┌─────────┴────────┐ ┌───────┴────────┐ ┌────────┴───────┐ ┌─────────┴───────┐
 trim ─►│ divider          │ │ bandgap_       │ │ output_stage   │ │ supply_detector │
 [4:0]  │ hysteresis and   ├►│ comparator     ├►│ cmp      rst_n ├─► rst_n
 (VDD)  │ trim segments at │ │ base   out     │ │ valid ◄────────┼─┤ valid           │
        │ the top, taps    ├►│ casc           │ │ hyst_n ───┐    │ └─────────────────┘
        │ base and casc    │ └────────────────┘ │ flag_hv   │    │
        └──▲──────▲────▲───┘                    └──┬────────┼────┘
           │      │    └───────────────────────────┼────────┘ hyst_n
   scode_hv│      │force_hv                        │ flag_hv
  ┌────────┴──────┴──┐                       ┌─────┴──────┐
  │ level_up x6      │◄── test_en (VDD)      │ level_down │
  └────────▲─────────┘                       └─────┬──────┘
           │ scode[4:0], force (VDDC)              │ flag (VDDC)
  ┌────────┴───────────────────────────────────────▼──────┐
  │ trim_engine (SystemVerilog, on VDDC)                   │
  └────────────────────────────────────────────────────────┘
```

| block | what it does | view |
|---|---|---|
| `bandgap_comparator` | Q1 of 128 and Q2 of 32 single npn13G2 units, R1 and R2 as rppd unit chains, sg13_hv_nmos cascodes with an output clamp, a mirror with 66 kohm of source degeneration, about 6 uA at balance; `out` rises when `base` exceeds VB* | xschem, drawn in Magic (`layout/`) |
| `divider` | rppd string with the hysteresis segment at the top, then five binary trim segments, a half-LSB segment, the `casc` tap and the `base` tap; every switch is an sg13_hv_pmos at the top of the string, and a rail-level select takes `scode_hv` while `force_hv` is high | xschem |
| `supply_detector` | MOS rail detector with its own hysteresis and a static bias, so it has no zero-current state; `valid` rose between 2.0 and 2.3 V over five corners in its block deck | xschem |
| `output_stage` | first stage on `cmp`, Schmitt inverter, a decision latch held for about 0.8 us after a release and 1.5 us after a lockout while the hysteresis moves the base, with the first stage clamped to the held decision meanwhile, `rst_n` buffer with a pull-down, `hyst_n` driver and the rail-level `flag_hv` | xschem |
| `level_up` | VDDC to rail shifter, gated by `test_en`, no static current | xschem |
| `level_down` | rail to VDDC shifter for the decision, held low by weak rail-gated pulls while VDDC is absent | xschem |
| `ouray_trip` | top level that wires the leaves and adds estimated wire loads | `spice/ouray_trip.spice` |
| `trim_engine` | successive-approximation search with a check, in ngspice through `d_cosim` and Icarus behind kit buffers | `rtl/trim_engine.sv`, `spice/trim_engine.spice` |

## Ports

| port | domain | meaning |
|---|---|---|
| VDD | 2.4 to 3.6 V | monitored rail, the only supply of the lockout function |
| VSS | 0 V | ground and substrate |
| VDDC | 1.08 to 1.32 V | core supply, used by the search path only |
| trim[4:0] | VDD | mission trim code from rail-level straps or fuses; code up moves the trip up by about 12 mV |
| test_en | VDD | test enable, tied to VSS in mission; while it is low, `scode` and `force` cannot reach the macro |
| scode[4:0] | VDDC | code under test from the engine, used only while `force` and `test_en` are high |
| force | VDDC | search mode: `scode` selected, hysteresis held in the lockout state, half-LSB segment put into the string, `rst_n` held low |
| rst_n | VDD | low holds the power sequencer in reset; load up to 1 pF |
| flag | VDDC | decision for the engine, high when the rail is above the trip, not gated by `force` |

The mission trip never depends on VDDC. Tie `test_en` to VSS in mission, because an engine that powers up unreset on a live VDDC could otherwise raise `force` and hold `rst_n` low.

## Trimming

The tester holds the rail at 2.90 V and 27 C, raises `test_en`, and supplies VDDC, the 10 MHz `clk` and `reset_n` to the engine. These must be supplied independently of `rst_n` for the whole search, because the search itself holds `rst_n` low and a part whose untrimmed trip lies above 2.90 V never releases it. A rising edge on `start` runs the search: each bit is set, the engine waits 16 us and keeps the bit if `flag` is high. It then checks that `flag` is high one code below the result and low two codes above it, waiting 16 us for each, so that neither check code lies within half an LSB of the rail, where the comparator cannot resolve in that time. A result of 0 or 31 means that the search saturated and sets `fail` at once, and a result of 30 is checked below only, because the search has already rejected 31. The whole search takes 112 us. The tester reads `scode` and burns it into the `trim` straps.

The half-LSB segment is in the string only during the search, so the code found is the last one whose steady mission trip lies between 6 and 18 mV below 2.90 V. The rising trip that a 1 mV/us ramp with 20 mVpp of 100 kHz ripple reads lies about 10 mV above the steady one, so the trim centres that reading on 2.90 V.

## Results

Every figure below comes from the schematic with estimated wire loads, in the sign-off run that `bash .ci/run` made on a clean clone of commit 730f6ab on 2026-12-25. That whole run took 13 min 31 s of wall time on 8 cores and ended with `SIGNOFF OPEN`, because the rows and parts in `signoff/pending` are not built yet. The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 125 C).

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| trimmed rising trip, farthest from 2.90 V of the corner, -40, 27 and 125 C | 2.86 to 2.94 V | 2.919 V (code 17) | 2.928 V (code 16) | 2.912 V (code 18) | met at every corner |
| untrimmed rising trip sigma, 30 mismatch samples | at most 30 mV | 19.6 mV | | | met |
| hysteresis, slow ramp with ripple | 90 to 150 mV | 127 mV | 123 mV | 128 mV | met at every corner |
| trimmed drift over -40 to 125 C (stretch) | at most 15 mV | 7.9 mV | 18.4 mV | 1.9 mV | missed at slow_cold, gates nothing |
| lockout delay, 100 mV below the falling trip, 1 pF | at most 2 us | 1.24 us | 1.41 us | 1.08 us | met at every corner |
| highest `rst_n` on a 10 us ramp to 2.80 V | within 0.3 V | 0.6 mV | 0.8 mV | 0.5 mV | met at every corner |
| highest `rst_n` on a 1 ms ramp to 2.80 V | within 0.3 V | 0.04 mV | 0.2 mV | 0.6 mV | met at every corner |
| supply current at 3.3 V after release | at most 20 uA | 8.0 uA | | | met |
| search, burn and rail cycle with the engine in the loop (`function_tt`) | 0 errors | 0 | | | met |
| power cycle and brown-out with VDDC at 0 V (`function`) | 0 errors | 0 | 0 | 0 | met at every corner |
| worst release after 10 us and 1 ms power-ups and a 1.0 V dip | at most 20 us | 0.86 us | 1.19 us | 0.77 us | met at every corner |
| model rising trip against the transistors | within 10 mV | | | | not built, pending |
| engine bench, reset test, route, setup and hold slack | | | | | not built, pending |

The untrimmed rising trip at code 16 was 2.902 V at tt, 2.909 V at slow_cold and 2.891 V at fast_hot, and the falling trip 2.775, 2.787 and 2.763 V, all from the `trip` bench of the same run. The trimmed trips sit 10 to 28 mV above 2.90 V because the search decides on a steady 2.90 V, while the rows read the rail at the `rst_n` crossing on a slow ramp with ripple, which the comparator follows with a delay near balance. In the `system` bench the engine found code 17 at tt and the part then released at 2.909 V.

## Set-up and use

You need the `signoff` command (the project's sign-off tool, installed on this machine kind under /opt/signoff), ngspice 45 with `d_cosim`, xschem, Icarus Verilog, Magic, Netgen, a Python with the `klayout` module (`PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. While rows or parts stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

Two commands cover the work on a fresh machine:

```
make          # netlists the cells, builds the engine and runs the whole circuit at tt
make test     # builds everything, runs signoff on every configuration, prints the pending list, runs the tests
```

`bash .ci/run` installs what the project uses and then runs `make test`. Other targets:

| target | what it does |
|---|---|
| `make sim BENCH=trip CORNER=slow_cold` | one bench at one corner, mismatch samples included where the row asks for them |
| `make block BLOCK=supply_detector` | one block deck from `benches/blocks` at tt |
| `make layout` | the core's GDS in `build/layout/` from `layout/bandgap_comparator.tcl` |
| `make rules` | the project's own check of LU.b and the wide-metal spaces on the drawn core |
| `make runs` | the recorded design-review runs of `doc/design_notes.md`, slow-ramp trips at every corner and the code sweep |
| `make crossings` | the core, the level shifters and the code sweep at the crossings of the ranges |
| `make mismatch` | the trim bench over the 30 mismatch samples at tt, each trimmed at 27 C and read at -40, 27 and 125 C |
| `make rtl-test` | the engine's Icarus test |

## Repository

| path | contents |
|---|---|
| `xschem/` | one schematic per leaf cell and the project's xschemrc |
| `spice/` | the top level and the engine's co-simulation harness |
| `rtl/` | the trim engine |
| `layout/` | the core's Magic script, its GDS fix-up and plot, and the rule check |
| `benches/` | one deck per bench, the trim command bench, the edge count, block decks and the design runs with their configurations in `benches/runs/` |
| `signoff/` | the two configurations, the locked limits copies and `pending` |
| `tests/` | tests of the project's own measurements, their cases, the planted faults and the engine's Icarus test |
| `doc/` | the design-review table, the design notes and the layout plot |
