# Ouray-Trip

Ouray-Trip is a trimmed undervoltage-lockout hard macro for IHP SG13G2. It watches the 3.3 V I/O rail of the die, which is also its only supply, and holds `rst_n` low until the rail rises through 2.90 V. Below a falling trip about 125 mV lower (125.0 mV at tt in the sign-off run below) it asserts `rst_n` again. A 5-bit trim code in steps of about 12 mV centres the rising trip, and an on-die engine finds that code with the rail held at 2.90 V.

The reference and the comparator are one stage. An npn13G2 pair with a 4:1 emitter ratio is biased from a tap of an rppd divider, and its two branch currents are compared through a degenerated PMOS mirror. The trip falls where the tap reaches the pair's balance voltage VB* (1.025 V at tt in the core balance run of `make runs`, schematic core), so the rising trip is VB* times the divider ratio. The core follows the bandgap comparator of *Design of a high-precision undervoltage lockout circuit with an anti-false-flip function* (Journal of Central South University, Science and Technology, 2017), section 2.2, and the supply detector has the role of that paper's anti-false-flip circuit (section 2.1).

Every leaf cell is drawn by its own short Magic script, and every row of the macro simulates the extracted layouts of all six, with estimated wire loads on the nets between them until the top cell is drawn. A Verilog-A model of the macro, with parameters taken from block simulations at each corner, is checked against the transistors, and the trim engine goes through the kit's stock OpenROAD flow.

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
| `bandgap_comparator` | Q1 of 128 and Q2 of 32 single npn13G2 units, R1 and R2 as rppd unit chains, sg13_hv_nmos cascodes with an output clamp, a mirror with 66 kohm of source degeneration, about 6 uA at balance; `out` rises when `base` exceeds VB* | xschem, drawn (`layout/bandgap_comparator.tcl`), 229 x 150 um |
| `divider` | rppd string with the hysteresis segment at the top, then five binary trim segments, a half-LSB segment, the `casc` tap (filtered by a 1 pF MIM capacitor) and the `base` tap; every switch is an sg13_hv_pmos at the top of the string, and a rail-level select takes `scode_hv` while `force_hv` is high | xschem, drawn (`layout/divider.tcl`), 536 x 83 um |
| `supply_detector` | MOS rail detector with its own hysteresis and a static bias, so it has no zero-current state; `valid` rose between 2.0 and 2.3 V over five corners in its block deck | xschem, drawn (`layout/supply_detector.tcl`), 73 x 127 um |
| `output_stage` | first stage on `cmp` with a default sink and a stacked inverter, a decision latch held for 0.58 to 0.67 us after a release and 1.6 to 3.2 us after a lockout while the hysteresis moves the base (extracted, design notes, Stops at the Schmitt inverters), `rst_n` buffer with a pull-down, `hyst_n` driver and the rail-level `flag_hv` | xschem, drawn (`layout/output_stage.tcl`), 464 x 34 um |
| `level_up` | VDDC to rail shifter, gated by `test_en`, no static current | xschem, drawn (`layout/level_up.tcl`), 105 x 30 um |
| `level_down` | rail to VDDC shifter for the decision, held low by weak rail-gated pulls while VDDC is absent | xschem, drawn (`layout/level_down.tcl`), 45 x 20 um |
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

The half-LSB segment is in the string only during the search, so the code found is the last one whose steady mission trip lies between 6 and 18 mV below 2.90 V. The rising trip that the `trim` bench reads on a 1 mV/us ramp with 20 mVpp of 100 kHz ripple lies above the steady trip by the core's delay on the ramp (3.2 to 3.9 mV between 1 and 0.1 mV/us in the slow-ramp records of `doc/design_notes.md`), and falls on a ripple crest, which comes once for every 10 mV of rail. Trimmed in this way, the 30 mismatch samples of `make mismatch` (commit 5be34fd, extracted core) read 2.8863 to 2.9023 V at 27 C, with a mean of 2.8973 V.

## Results

Every figure below comes from the sign-off run that `bash .ci/run` made on a clean clone of commit 46f9f40 on 2026-12-26 (08:08 to 09:16 UTC, 67 minutes on 8 cores with no design run beside it), the circuit and benches of that commit, which gave the same figures as the clean-clone run of commit 537c303 (71 minutes on 8 cores); the later commits change documents only. Against the clean-clone run of commit 8127434 the `trim` bench, which now runs under `maxord=2`, moved the fast_hot trip by 0.1 mV and the drifts by at most 0.05 mV; every other figure is the same to the last printed digit, and the `system` bench counted every `rst_n` edge (4 rises and 3 falls, as expected). The bandgap comparator core is simulated as its extracted layout, with self-heating off in every npn13G2 as in its schematic, and every other block as its schematic with estimated wire loads between the blocks (extracted core, schematic elsewhere). The model row compares the Verilog-A model with the same transistors, and the engine rows come from the logic and its stock flow. The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 125 C).

Both configurations ended with `SIGNOFF PASS`. The drawn core alone (`signoff/ouray_core.toml`): DRC clean, LVS matched, the extracted core simulated at every corner with no error in the `core` bench (`core_function`), and its planted layout fault caught. The macro (`signoff/ouray_trip.toml`): all 16 rows met at the corners that they name, with no solver stop, and its three planted faults caught. The project's own wide-metal and latch-up script passed on the drawn core, and its 149 tests passed, so `bash .ci/run` ran to its end.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| trimmed rising trip, farthest from 2.90 V of -40, 27 and 125 C | 2.86 to 2.94 V | 2.8907 V (code 15) | 2.9104 V (code 14) | 2.9120 V (code 17) | met at every corner |
| untrimmed rising trip sigma, 30 mismatch samples | at most 30 mV | 18.6 mV | | | met |
| hysteresis, slow ramp with ripple | 90 to 150 mV | 125.0 mV | 138.9 mV | 129.7 mV | met at every corner |
| trimmed drift over -40 to 125 C (stretch) | at most 15 mV | 1.7 mV | 11.0 mV | 19.8 mV | missed at fast_hot, gates nothing |
| lockout delay, 100 mV below the falling trip, 1 pF | at most 2 us | 1.41 us | 1.66 us | 1.18 us | met at every corner |
| highest `rst_n` on a 10 us ramp to 2.80 V | within 0.3 V | 0.70 mV | 0.82 mV | 0.60 mV | met at every corner |
| highest `rst_n` on a 1 ms ramp to 2.80 V | within 0.3 V | 0.08 mV | 0.22 mV | 0.53 mV | met at every corner |
| supply current at 3.3 V after release | at most 20 uA | 13.2 uA | | | met |
| search, burn and rail cycle with the engine in the loop (`function_tt`) | 0 errors | 0 (code 15, trimmed trip 2.8912 V; every `rst_n` edge counted) | | | met |
| power cycle, brown-out and slow ramps with VDDC at 0 V, every `rst_n` edge counted (`function`) | 0 errors | 0 | 0 | 0 | met at every corner |
| worst release after 10 us and 1 ms power-ups and a 1.0 V dip | at most 20 us | 0.99 us | 2.05 us | 0.76 us | met at every corner |
| model rising trip minus transistors, code 16 ramp (model) | within 10 mV | -0.50 mV | -0.58 mV | -0.46 mV | met at every corner |
| engine searches on the model, offsets from -200 to +200 mV | 0 failures | 0 | | | met |
| engine outputs unknown after reset | 0 | 0 | | | met |
| engine route violations, worst setup and hold slack with a 5 % derate | 0, at least 0 ns | 0, 77.97 ns, 0.148 ns | | | met |

The stops of the earlier sign-off runs ("timestep too small" at releases and mode switches near balance) are recorded with every attempt in the design notes ("Solver stops after a release" and the notes that follow it). Of the three stops in the run of commit 0e439dd, two went with changes to their benches, not to the solver setting of every bench: the `system` bench's tester straps close as smooth conductances and the bench runs under `maxord=2`, because ngspice 45 overruns the heap for each XSPICE bridge under `maxord=1`, and the `cycle` bench's first transient steps at most 100 ns. The third, in the planted base-load fault's transistor ramp at slow_cold, did not recur on the present circuit. The slow-ramp hysteresis, the ramp pair, the code sweep, the ripple pair, the crossings, `make mismatch` (all 30 samples trimmed, every reading between 2.875 and 2.913 V) and the model records are design runs outside CI, recorded with the runs that made them in `doc/design_notes.md`.

## Set-up and use

You need the `signoff` command (the project's sign-off tool, installed under /opt/signoff), ngspice 45 with `d_cosim`, OpenVAF, xschem, Icarus Verilog, Magic, Netgen, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), a Python with the `klayout` module (`PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`. `make plots` also needs matplotlib, which it installs with pip where it is missing. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. While rows or parts stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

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
| `make model` | the Verilog-A model compiled for ngspice in `build/model/` |
| `make layout` | every leaf's GDS in `build/layout/` from its script in `layout/`, and the core's netlist as drawn |
| `make rules` | the project's own check of LU.b and the wide-metal spaces on every drawn leaf, and of the divider's unit centroids |
| `make runs` | the recorded design-review runs of `doc/design_notes.md`, slow-ramp trips at every corner and the code sweep |
| `make crossings` | the core, the level shifters and the code sweep at the crossings of the ranges |
| `make mismatch` | the trim bench over the 30 mismatch samples at tt, each trimmed at 27 C and read at -40, 27 and 125 C |
| `make model-codes` | the model's rising and falling trips over every code at tt, slow_cold and fast_hot, with parameters from the model bench's block runs at each corner |
| `make model-search` | the engine's search on the model at tt while the rail drifts through 2.90 V |
| `make rtl-test` | the engine's Icarus test |
| `make reset-test` | the engine held in reset with every input unknown, counting unknown outputs |
| `make engine-bench` | the engine's searches on the model, as the `engine` bench runs them |
| `make flow` | the engine through the stock OpenROAD flow, with its route violations and derated slack |
| `make plots` | the datasheet's plots, simulated at tt from the decks in `benches/plots/` and drawn into `doc/` |
| `make layout-png` | the core's plot and the plot of every drawn leaf in `doc/` |

## Repository

| path | contents |
|---|---|
| `xschem/` | one schematic per leaf cell and the project's xschemrc |
| `spice/` | the top level, the engine's co-simulation harness and the solver options that every deck includes |
| `rtl/` | the trim engine |
| `flow/` | the engine's stock-flow configuration, SDC, slack script and run script |
| `model/` | the Verilog-A model of the macro |
| `layout/` | one Magic script per leaf with their drawing helpers, the GDS fix-up, the plot, and the rule and centroid checks |
| `benches/` | one deck per bench, the trim and model command benches, the edge count, block decks and the design runs with their configurations in `benches/runs/` |
| `signoff/` | the macro's configuration and one for each drawn leaf, the corners that the leaves share in `signoff/include/`, the locked limits copies and `pending` |
| `tests/` | tests of the project's own measurements, their cases, the planted faults and the engine's Icarus test |
| `doc/` | the datasheet (`doc/datasheet.md`) with its plots and their script, the design-review table, the design notes, the layout plots and the bench time script |
