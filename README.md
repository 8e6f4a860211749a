# Ouray-Trip

Ouray-Trip is a trimmed undervoltage-lockout hard macro for IHP SG13G2. It watches the 3.3 V I/O rail of the die, which is also its only supply, and holds `rst_n` low until the rail rises through 2.90 V. Below a falling trip 129 to 140 mV lower over the corners (139.6 mV at tt in the design run of the `trip` bench below) it asserts `rst_n` again. A 5-bit trim code in steps of about 12 mV centres the rising trip, and an on-die engine finds that code with the rail held at 2.90 V. With `ov_en` high a second instance of the same core reports an overvoltage window on `ov`, which rises above 3.50 V and falls about 120 mV lower, with its own 5-bit trim.

The reference and the comparator are one stage. An npn13G2 pair with a 4:1 emitter ratio is biased from a tap of an rppd divider, and its two branch currents are compared through a degenerated PMOS mirror. The trip falls where the tap reaches the pair's balance voltage VB* (1.025 V at tt in the core balance run of `make runs`, schematic core), so the rising trip is VB* times the divider ratio. The core follows the bandgap comparator of *Design of a high-precision undervoltage lockout circuit with an anti-false-flip function* (Journal of Central South University, Science and Technology, 2017), section 2.2, and the supply detector has the role of that paper's anti-false-flip circuit (section 2.1).

Every leaf cell is drawn by its own short Magic script, and every row of the macro simulates the extracted layouts of all eight, with estimated wire loads on the nets between them until the top cell is drawn. A Verilog-A model of the macro, with parameters taken from block simulations at each corner, is checked against the transistors, and the trim engine goes through the kit's stock OpenROAD flow. The model's defaults are the tt figures of an earlier circuit and do not describe this one. Take the parameters at each corner from the card that the `model` bench writes (`model_parameters.spice` in its run folder, `build/signoff/ouray_trip/spec/model/CORNER/` after `make test`).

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
  │ trim_engine (SystemVerilog, on VDDC)      target, flag_ov
  └────────────────────────────────────────────────────────┘

 overvoltage channel, enabled by ov_en (VDD):
 ov_trim ─► divider_ov ─► bandgap_comparator ─► output_stage_ov ─► ov
 [4:0]      base_ov, casc_ov   (second core)     valid, force_hv shared
                                                  flag_hv_ov ─► level_down ─► flag_ov
```

| block | what it does | view |
|---|---|---|
| `bandgap_comparator` | Q1 of 128 and Q2 of 32 single npn13G2 units, R1 and R2 as rppd unit chains, sg13_hv_nmos cascodes with an output clamp, a mirror with 66 kohm of source degeneration, about 6 uA at balance; `out` rises when `base` exceeds VB* | xschem, drawn (`layout/bandgap_comparator.tcl`), 229 x 150 um |
| `divider` | rppd string with the hysteresis segment at the top, then five binary trim segments, a half-LSB segment, the `casc` tap (filtered by 517 kohm of rppd and a 0.3 pF MIM capacitor off the string) and the `base` tap; every switch is an sg13_hv_pmos at the top of the string, and a rail-level select takes `scode_hv` while `force_hv` is high | xschem, drawn (`layout/divider.tcl`), 486 x 81 um |
| `divider_ov` | the divider with RTOP lengthened to 259 kohm, so that code 16 sits at 3.50 V (code-16 ratio 3.389 against the lockout divider's 2.808), RCASC's capacitor at 7 um square, and an sg13_hv_pmos header that opens the string while `ov_en` is low, so that its core draws nothing | xschem, drawn (`layout/divider_ov.tcl`), 536 x 83 um |
| `supply_detector` | MOS rail detector with its own hysteresis and a static bias, so it has no zero-current state; `valid` rose between 2.0 and 2.3 V over five corners in its block deck | xschem, drawn (`layout/supply_detector.tcl`), 73 x 127 um |
| `output_stage` | first stage on `cmp` with a default sink and a stacked inverter, a decision latch held for 0.58 to 0.67 us after a release and 1.6 to 3.2 us after a lockout while the hysteresis moves the base (extracted, design notes, Stops at the Schmitt inverters), `rst_n` buffer with a pull-down, `hyst_n` driver and the rail-level `flag_hv` | xschem, drawn (`layout/output_stage.tcl`), 464 x 34 um |
| `output_stage_ov` | the output stage of the overvoltage channel: the same circuit and drawing with the hold timer's starved pull-down MNS2 twice as wide (1.0 um), so that the hold after `ov` falls is shorter and a rail back above the rising overvoltage trip soon after `ov` fell is reported within 2 us | xschem, drawn (`layout/output_stage_ov.tcl`, which sets that width and reads `layout/output_stage.tcl`), 460 x 34 um |
| `level_up` | VDDC to rail shifter, gated by `test_en`, no static current | xschem, drawn (`layout/level_up.tcl`), 105 x 30 um |
| `level_down` | rail to VDDC shifter for the decision, held low by weak rail-gated pulls while VDDC is absent | xschem, drawn (`layout/level_down.tcl`), 45 x 20 um |
| `ouray_trip` | top level that wires the leaves and adds estimated wire loads; the overvoltage channel is a second `bandgap_comparator`, an `output_stage_ov` and a second `level_down` behind `divider_ov`, sharing `valid`, `force_hv` and `scode_hv` with the lockout channel | `spice/ouray_trip.spice` |
| `trim_engine` | successive-approximation search with a check, in ngspice through `d_cosim` and Icarus behind kit buffers | `rtl/trim_engine.sv`, `spice/trim_engine.spice` |

## Ports

| port | domain | meaning |
|---|---|---|
| VDD | 2.4 to 3.6 V | monitored rail, the only supply of the lockout function |
| VSS | 0 V | ground and substrate |
| VDDC | 1.08 to 1.32 V | core supply, used by the search path only. While VDDC is up, in mission too, both `level_down` shifters draw a static current from it. |
| trim[4:0] | VDD | mission trim code from rail-level straps or fuses; code up moves the trip up by about 12 mV |
| test_en | VDD | test enable, tied to VSS in mission; while it is low, `scode` and `force` cannot reach the macro |
| scode[4:0] | VDDC | code under test from the engine, used only while `force` and `test_en` are high |
| force | VDDC | search mode: `scode` selected, hysteresis held in the lockout state, half-LSB segment put into the string, `rst_n` held low |
| rst_n | VDD | low holds the power sequencer in reset; load up to 1 pF |
| flag | VDDC | decision for the engine, high when the rail is above the trip, not gated by `force` |
| ov_en | VDD | overvoltage window enable, tied to VSS for the lockout alone |
| ov_trim[4:0] | VDD | overvoltage trim code from rail-level straps or fuses; code up moves the overvoltage trip up by about 12 mV |
| ov | VDD | high while the rail is above the overvoltage trip; held low by `valid`, by `force` and while `ov_en` is low; load up to 1 pF |
| flag_ov | VDDC | overvoltage decision for the engine, not gated by `force` |

The mission trip never depends on VDDC. Tie `test_en` to VSS in mission, because an engine that powers up unreset on a live VDDC could otherwise raise `force` and hold `rst_n` low.

## Overvoltage window

With `ov_en` high the macro reports a window. `rst_n` is the lockout output as before, and `ov` rises when the rail passes a rising overvoltage trip of 3.50 V and falls about 120 mV lower. The overvoltage channel is a second instance of the drawn core behind its own divider, `divider_ov`, whose code-16 ratio is the lockout divider's scaled by 3.50/2.90, so that the second core sees the lockout core's `base` and `casc` at its own trip. Both channels compare at once, because a single core multiplexed between two taps could not meet the 2 us response of either. `ov_trim[4:0]` moves the overvoltage trip in steps of about 12 mV, as `trim[4:0]` moves the lockout trip.

`ov` is low while `valid` is low, while `force` is high and while the second core sees its `base` below its balance, where the larger Q1 wins and the output stage's default sink holds the decision low. With `ov_en` low the header of `divider_ov` opens the string, `base_ov` and `casc_ov` fall to VSS, the second core draws nothing and `ov` stays low; the second output stage keeps its bias of about 1.3 uA, which the lockout-only supply current includes (16.80 uA at 3.3 V and tt in the clean-clone run of commit 93c32da, against 15.5 uA without the window). `ov_en` and `ov_trim` are rail-level straps and are not meant to change while the rail is up.

## Trimming

The tester holds the rail at 2.90 V and 27 C, raises `test_en`, and supplies VDDC, the 10 MHz `clk` and `reset_n` to the engine. These must be supplied independently of `rst_n` for the whole search, because the search itself holds `rst_n` low and a part whose untrimmed trip lies above 2.90 V never releases it. A rising edge on `start` runs the search: each bit is set, the engine waits 16 us and keeps the bit if `flag` is high. It then checks that `flag` is high one code below the result and low two codes above it, waiting 16 us for each, so that neither check code lies within half an LSB of the rail, where the comparator cannot resolve in that time. A result of 0 or 31 means that the search saturated and sets `fail` at once, and a result of 30 is checked below only, because the search has already rejected 31. The whole search takes 112 us. The tester reads `scode` and burns it into the `trim` straps.

With the window enabled, trimming is two searches at 27 C. The first runs with the rail held at 2.90 V and `target` low, so that the engine reads `flag`, and its code goes into the `trim` straps. The second runs with the rail held at 3.50 V, `ov_en` high and `target` high, so that the engine reads `flag_ov`, and its code goes into the `ov_trim` straps. `scode` and `force` reach both dividers, and `force` holds both `rst_n` and `ov` low, so either search leaves the other channel's output defined. The engine takes `target` with the rising edge of `start` and holds it to the end of the search, so set `target` no later than `start`. The tester burns both codes.

The half-LSB segment is in the string only during the search, so the code found is the last one whose steady mission trip lies between 6 and 18 mV below 2.90 V. The rising trip that the `trim` bench reads on a 1 mV/us ramp with 20 mVpp of 100 kHz ripple lies above the steady trip by the core's delay on the ramp (3.2 to 3.9 mV between 1 and 0.1 mV/us in the slow-ramp records of `doc/design_notes.md`), and falls on a ripple crest, which comes once for every 10 mV of rail. Trimmed in this way, the 30 mismatch samples of `make mismatch` (commit 5be34fd, extracted core) read 2.8863 to 2.9023 V at 27 C, with a mean of 2.8973 V.

## Results

The figures below come from the clean-clone run that `bash .ci/run` made of commit 720ad52 on 2026-12-27 (started 13:43 UTC), the macro with the overvoltage window, every leaf extracted. It ended with exit 0 after 107.2 minutes (803 CPU minutes): every leaf's configuration `SIGNOFF PASS`, and the macro's `SIGNOFF OPEN`, its `spec` check meeting all 33 rows at the corners that they name with no solver stop (733.7 minutes of runs in 94.8 minutes) and its `faults` check catching 3 of the 4 planted faults, `base_load_typo` being the listed miss. The landing run of commit 58b3352 before it had failed on the engine's flow rows, whose stock flow stopped under the parallel `make test` (design notes, Landing run of commit 58b3352); of the figures that both runs made, the `trip` bench's hysteresis and the `ovassert` and `ovrelease` delays were compared and are the same, the others were not compared. Against the earlier lockout-only sign-off run of commit 9a6c702 (37.6 minutes) the codes and trimmed trips are the same, and the lockout delays, ramp peaks and model errors lie within 0.01 us, 0.03 mV and 0.01 mV; the supply current (15.5 uA then, 16.80 uA now with the second output stage's bias) and the untrimmed sigma (20.3 against 20.60 mV, the mismatch draws having moved with the dropped dummies) differ. The solver setting is backward Euler with trtol=3 (design notes, Shorter runs with the window). Every leaf cell is simulated as its extracted layout (Magic's capacitance-only extraction, the core with self-heating off in every npn13G2 as in its schematic and without its shorted dummies), with estimated wire loads on the nets between the leaves. The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 125 C).

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| trimmed rising trip, farthest from 2.90 V of -40, 27 and 125 C | 2.86 to 2.94 V | 2.9121 V (code 15) | 2.9023 V (code 13) | 2.9122 V (code 16) | met at every corner |
| untrimmed rising trip sigma, 30 mismatch samples | at most 30 mV | 20.60 mV (2.8732 to 2.9623 V) | | | met |
| hysteresis, slow ramp with ripple | 90 to 150 mV | 139.56 mV | 134.90 mV | 129.90 mV | met at every corner |
| trimmed drift over -40 to 125 C (stretch) | at most 15 mV | 12.43 mV | 0.50 mV | 19.91 mV | missed at fast_hot, gates nothing |
| lockout delay, 100 mV below the falling trip, 1 pF | at most 2 us | 0.996 us | 1.150 us | 0.859 us | met at every corner |
| wrong `rst_n` edges in the lockout bench's slow fall and three steps (`lockout_edges`, own) | 0 errors | 0 | 0 | 0 | met at every corner |
| highest `rst_n` on a 10 us ramp to 2.80 V | within 0.3 V | 1.52 mV | 1.55 mV | 1.34 mV | met at every corner |
| highest `rst_n` on a 1 ms ramp to 2.80 V | within 0.3 V | 0.17 mV | 0.22 mV | 0.59 mV | met at every corner |
| supply current at 3.3 V after release, `ov_en` low, the current from VDD (VDDC's current not included) | at most 20 uA | 16.80 uA | | | met |
| both searches, both burns and a rail cycle through the window with the engine in the loop (`function_tt`) | 0 errors | 0 (codes 15 and 15; 5 rises and 4 falls of `rst_n`, 3 and 3 of `ov`, as expected) | | | met; the sign-off table marks it "on the schematic", since the deck holds the engine's kit buffers, which no layout of the project draws |
| power-up in 10 us, dip to 1.0 V, recovery, power-down and 1 ms power-up with the window, every `rst_n` and `ov` edge counted (`function`) | 0 errors | 0 | 0 | 0 | met at every corner |
| worst release after 10 us and 1 ms power-ups and a dip to 1.0 V | at most 20 us | 0.69 us | 1.44 us | 0.57 us | met at every corner |
| model rising trip minus transistors, code 16 ramp (model) | within 10 mV | -0.35 mV | -0.39 mV | -0.37 mV | met at every corner |
| engine searches on the model, both targets, offsets from -200 to +200 mV | 0 failures | 0 | | | met |
| engine outputs unknown after reset | 0 | 0 | | | met |
| engine route violations, worst setup and hold slack with a 5 % derate | 0, at least 0 ns | 0, 78.26 ns, 0.139 ns | | | met |
| brown-out to 2.6 V with ripple (`function_brown_out`, the project's own) | 0 errors | 0 | 0 | 0 | met at every corner |
| power-up in 10 ms with a 5 us step limit (`function_power_up_10ms`, own) | 0 errors | 0 | 0 | 0 | met at every corner |
| fall and rise at 0.5 mV/us (`function_fall_rise`, own) | 0 errors | 0 | 0 | 0 | met at every corner |
| fall and rise at 1 mV/us with 40 mVpp of 1 MHz ripple (`function_ripple`, own) | 0 errors | 0 | 0 | 0 | met at every corner |

The leaves' own rows, from the same run, each leaf's configuration ending with `SIGNOFF PASS` (DRC clean, LVS matched, its extraction simulated at every corner):

| leaf | row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| `bandgap_comparator` | decisions on a slow ramp through its balance (`core_function`) | 0 errors | 0 | 0 | 0 | met |
| `divider` | `base` within 1 mV after a 100 mV rail step (`divider_settling`) | at most 0.6 us | 0.451 us | 0.490 us | 0.428 us | met |
| `divider_ov` | `base` within 1 mV after a 100 mV rail step at 3.50 V (`divider_ov_settling`) | at most 0.6 us | 0.516 us | 0.545 us | 0.492 us | met |
| `supply_detector` | rail at which `valid` rises on a 1 ms power-up (`detector_release`) | 1.5 to 2.55 V | 2.143 V | 2.276 V | 1.981 V | met |
| `level_up` | slower edge at a rail of 2.4 / 3.6 V (`level_up_edge`) | at most 1 us | 8.2 / 7.8 ns | 9.9 / 10.7 ns | 8.4 / 7.2 ns | met |
| `level_down` | slower edge at a rail of 2.4 / 3.6 V (`level_down_edge`) | at most 1 us | 3.1 / 3.4 ns | 5.8 / 6.4 ns | 2.3 / 2.5 ns | met |
| `output_stage` | `cmp` to `rst_n` into 1 pF (`output_delay`) | at most 0.6 us | 19.7 ns | 25.7 ns | 13.6 ns | met |
| `output_stage_ov` | `cmp` to its output into 1 pF (`output_delay`) | at most 0.6 us | 19.7 ns | 25.7 ns | 13.6 ns | met |
| `output_stage_ov` | release when `cmp` returns 0.2 us after it fell (`release_after_fall`) | at most 1.5 us | 0.854 us | 1.248 us | 0.573 us | met |

Against the run of commit e0b72d2, the half divider string of commit b1fe17a, with `casc` filtered off the string, brought the divider's settling under its 0.6 us, cut the lockout delay from 1.53, 1.78 and 1.29 us to 0.99, 1.15 and 0.86 us, and raised the supply current from 13.2 to 15.5 uA. It raised the trim codes by one at tt and slow_cold (fast_hot stayed at 16), the untrimmed sigma from 17.0 to 20.3 mV, and moved the trimmed drift from 3.7, 27.4 and 20.8 mV to 12.4, 0.5 and 19.9 mV. The trimmed trip keeps 28 mV of margin at worst (tt and fast_hot). The slow-ramp hysteresis, the ramp pair, the ripple pair, the crossings, `make mismatch` and the model records are design runs outside CI on earlier circuits, recorded with the runs that made them in `doc/design_notes.md`; the code sweep was repeated on the drawn half string (largest step 12.40 mV, design run of commit b1fe17a).

### Overvoltage window results

Every figure below comes from the clean-clone run of commit 720ad52 above (sign-off).

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| trimmed rising overvoltage trip, farthest from 3.50 V of -40, 27 and 125 C (`ov_trip_trimmed`) | 3.46 to 3.54 V | 3.4893 V (code 15) | 3.4930 V (code 13) | 3.4809 V (code 16) | met at every corner |
| overvoltage hysteresis, code 16, slow ramp with ripple (`ov_hysteresis`) | 90 to 150 mV | 123.50 mV | 134.66 mV | 118.37 mV | met at every corner |
| untrimmed rising overvoltage trip, code 16, same ramp | | 3.5062 V | 3.5370 V | 3.4810 V | |
| `ov` asserted after a step 100 mV above the rising overvoltage trip from 3.0 and 3.3 V, 1 pF (`ov_assert_delay`) | at most 2 us | 1.21 us | 1.31 us | 1.13 us | met at every corner |
| the same step 0.2 us after `ov` fell (`ov_assert_after_release`, own) | at most 2 us | 0.80 us | 1.18 us | 0.54 us | met at every corner |
| `ov` released after a step 100 mV below the falling overvoltage trip, from 3.6 V and 0.2 us after an assert, 1 pF (`ov_release_delay`) | at most 2 us | 0.80 us | 0.93 us | 0.65 us | met at every corner |
| wrong `ov` edges in the assert and release benches (`ov_assert_edges`, `ov_release_edges`, own) and wrong `ov` and `rst_n` edges in the trip bench (`ov_trip_edges`) | 0 errors | 0 | 0 | 0 | met at every corner |
| highest `ov` on a 10 us power-up to 3.3 V (`ov_ramp_10us`) | within 0.3 V | 1.57 mV | 1.61 mV | 1.37 mV | met at every corner |
| highest `ov` on a 1 ms power-up to 3.3 V (`ov_ramp_1ms`) | within 0.3 V | 0.18 mV | 0.23 mV | 0.61 mV | met at every corner |
| supply current at 3.3 V with the window enabled, the current from VDD, VDDC's current not included (`window_current`) | at most 30 uA | 25.61 uA | | | met |
| model rising overvoltage trip minus transistors, code 16 ramp (`ov_model_trip`) | within 10 mV | -0.28 mV | -0.36 mV | -0.29 mV | met at every corner |

The `function` and `function_tt` rows (Results above) run the window: at tt and slow_cold `ov` made no edge on the power cycles, as expected below the overvoltage trips, and at fast_hot, whose rail of 3.6 V lies above them, it followed each power-up (2 rises and 2 falls on the 10 us cycle, one rise on the 1 ms power-up), as expected. The `system` run found the overvoltage code 15 with the rail held at 3.50 V. The code sweep of the second channel (`make runs` record, design notes, Overvoltage window) read steps of 11.73 to 12.20 mV over every code. The hold after `ov` falls is the overvoltage channel's own output stage's (`output_stage_ov`): on the tree before it, with the lockout's stage, the step 0.2 us after `ov` fell took 1.85, 2.77 and 1.26 us at tt, slow_cold and fast_hot (design notes, Assert after a release).

## Run time

The clean-clone run of commit 720ad52 (above) took 107.2 minutes and 803 CPU minutes on 8 cores, against the landing CI's limit of 120 minutes: it started the macro's sign-off run about a minute in, whose `spec` check (configuring the netlists included) ran 733.7 minutes of runs in 94.8 minutes, then the planted faults in 11.6 minutes; the leaves' configurations, the layout rules and the tests (187 passed) ran beside the macro's run. Against the aim of 30 minutes and 200 CPU minutes this stays listed as `ci_time`. The cost was cut by starting every bench whose rows are not about the power-up from an operating point, by a looser truncation tolerance (trtol=3), by dropping the core's shorted dummies from its netlist and by running the model bench's two channels side by side; KLU and one deck for the window's assert and release steps were tried and taken back (design notes, Shorter runs with the window, and Landing run of commit 58b3352). Minutes per run and corner in that run, from `python3 doc/bench_times.py build/signoff/ouray_trip/spec` (the time from a run folder's first file to its last, with 8 runs at once):

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| `trip` | 155.9 in 31 runs (30 mismatch samples and the nominal run), longest 6.9 | 4.5 | 4.2 |
| `system` | 36.2 | | |
| `cycle` | 25.0 | 23.4 | 30.8 |
| `trim` | 17.9 | 18.6 | 18.2 |
| `ovassert` | 18.4 | 18.4 | 18.1 |
| `lockout` | 17.7 | 17.2 | 17.5 |
| `ovtrim` | 15.7 | 17.7 | 16.2 |
| `ovrelease` | 14.9 | 14.6 | 14.8 |
| `ramp` | 11.6 | 12.8 | 9.3 |
| `ovramp` | 11.0 | 11.6 | 8.5 |
| `ripple` | 9.8 | 10.9 | 11.3 |
| `ovtrip` | 7.8 | 8.2 | 7.8 |
| `model` | 7.1 | 6.8 | 6.4 |
| `engine` | 6.0 | | |
| `brownout` | 5.5 | 5.3 | 5.6 |
| `fallrise` | 5.6 | 5.1 | 4.9 |
| `powerup` | 4.6 | 5.0 | 4.5 |
| `flow` | 3.9 | | |
| `ovidle`, `idle` | 0.4, 0.3 | | |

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
| `make rules` | the project's own check of LU.b and the wide-metal spaces on every drawn leaf, and of both dividers' unit centroids |
| `make runs` | the recorded design-review runs of `doc/design_notes.md`, slow-ramp trips at every corner and the code sweeps of both channels (the overvoltage one stopped the solver when it was run, design notes, Overvoltage window) |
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
