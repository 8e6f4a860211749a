# Ouray-Trip datasheet

Ouray-Trip is a trimmed undervoltage-lockout hard macro for IHP SG13G2. It watches the 3.3 V I/O rail (VDD), which is also its only supply, and holds `rst_n` low until the rail rises through 2.90 V. When the rail falls 129 to 140 mV below that rising trip (sign-off run, by corner), `rst_n` is asserted again. You connect `rst_n` to the reset input of the power sequencer. With `ov_en` high the macro also reports an overvoltage window: `ov` rises when the rail passes 3.50 V and falls about 120 mV lower.

The reference and the comparator are one stage. An npn13G2 pair with a 4:1 emitter ratio is biased from a tap of an rppd divider, and the two branch currents are compared through a degenerated PMOS mirror. The trip falls where the tap reaches the pair's balance voltage, so the rising trip is that voltage times the divider ratio. A 5-bit code in steps of about 12 mV centres the rising trip. An on-die search engine finds the code on the tester, and the code is then held on rail-level straps for the life of the part. A MOS supply detector holds `rst_n` low while the rail is too low for the comparator to decide, and a push-pull buffer with a pull-down drives `rst_n`.

The overvoltage channel is a second instance of the core behind its own divider, with its own output stage and `level_down`, sharing the supply detector and the search path with the lockout channel. Every leaf is drawn: the bandgap comparator core (the npn13G2 pair, its two resistors, the cascodes and the mirror), both dividers, the supply detector, the output stage and the two level shifters. The nets between them carry estimated wire loads until the macro's top cell is drawn.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| VDD | supply | 2.4 to 3.6 V | monitored rail and the only supply of the lockout function |
| VSS | supply | 0 V | ground and substrate |
| VDDC | supply | 1.08 to 1.32 V | core supply of the search path, needed only while trimming. While VDDC is up, in mission too, both `level_down` shifters draw a static current from it. |
| trim[4:0] | input | VDD | mission trim code from rail-level straps or fuses, a higher code moves the trip up by about 12 mV |
| test_en | input | VDD | test enable, tie to VSS in mission |
| scode[4:0] | input | VDDC | code under test from the search engine, used only while `force` and `test_en` are high |
| force | input | VDDC | search mode, selects `scode`, holds the hysteresis in its lockout state and holds `rst_n` low |
| rst_n | output | VDD | low while the rail is below the trip, up to 1 pF of load |
| flag | output | VDDC | decision for the search engine, high when the rail is above the trip, not gated by `force` |
| ov_en | input | VDD | enables the overvoltage window, tie to VSS for the lockout alone |
| ov_trim[4:0] | input | VDD | overvoltage trim code from rail-level straps or fuses, a higher code moves the overvoltage trip up by about 12 mV |
| ov | output | VDD | high while the rail is above the overvoltage trip and `ov_en` is high, up to 1 pF of load |
| flag_ov | output | VDDC | overvoltage decision for the search engine, high when the rail is above the overvoltage trip, not gated by `force` |

The mission trip never depends on VDDC. Tie `test_en` to VSS in mission, because a search engine that powers up unreset on a live VDDC could otherwise raise `force` and hold `rst_n` low. While `test_en` is low, `scode` and `force` cannot reach the macro whatever VDDC and the engine do. With `test_en` high, a lost VDDC turns `force` and `scode` off inside the macro, so the trip returns to the `trim` code and `rst_n` follows the rail (design run at tt, schematic, in the design notes under DR2); each `level_up` then draws up to 0.63 uA from VDD while its output is high in test mode, and nothing in mission.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD, accuracy range | 2.4 | 3.3 | 3.6 | V |
| VDDC, search only | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 125 | C |
| load on `rst_n` | | | 1 | pF |
| load on `ov` | | | 1 | pF |
| `ov_en`, `ov_trim` high level | | VDD | | V |
| `trim`, `test_en` high level | | VDD | | V |
| `scode`, `force` high level | | VDDC | | V |

The figures below are simulated at these corners:

| corner | process | VDD | temperature | resistors, capacitors, HBTs | VDDC |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical | 1.2 V |
| slow_cold | ss | 3.0 V | -40 C | wcs | 1.08 V |
| fast_hot | ff | 3.6 V | 125 C | bcs | 1.32 V |

## Electrical characteristics

Each figure names the run that made it and the view that was simulated. "Extracted" means that every leaf was simulated as its extracted layout (Magic's capacitance-only extraction) with estimated wire loads between the leaves; "extracted core" marks the earlier runs in which only the core was, and every other leaf was its schematic. "Model" means the macro's Verilog-A model, with parameters from block simulations at the same corner. The model's defaults are the tt figures of an earlier circuit and do not describe this one. Take the parameters at each corner from the card that the `model` bench writes (`model_parameters.spice` in its run folder, `build/signoff/ouray_trip/spec/model/CORNER/` after `make test`).

The runs are these:

| run | what it is |
|---|---|
| sign-off run | `bash .ci/run` on a clean clone of commit 720ad52, 2026-12-27, the macro with the overvoltage window and every leaf extracted, which is also the run behind the results table of the project overview (Ouray-Trip, section Results). It ended with exit 0: every leaf `SIGNOFF PASS`, the macro `SIGNOFF OPEN` with all 33 of its rows met and the planted fault `base_load_typo` the listed miss. |
| slow-ramp design runs | `make runs` and `signoff sim benches/runs/design.toml slowramp --corner CORNER --samples 0`, tt and fast_hot on the circuit of commit fb0971e, slow_cold on commit da218a6 |
| slow_cold trip design run | `signoff sim signoff/ouray_trip.toml trip --corner slow_cold --samples 0` on commit da218a6 |
| ripple pair design run | `signoff sim benches/runs/design.toml trippair --corner tt --samples 0` on the circuit of commit fb0971e |
| code sweep design run | `signoff sim benches/runs/design.toml codesweep --corner tt --samples 0 -j 1` on commit b1fe17a, with the drawn half string (design notes, Drawn leaves) |

A dash marks a corner at which the run gave no value, and a blank cell a figure that the run does not make at that corner.

| figure | tt | slow_cold | fast_hot | limit | source |
|---|---|---|---|---|---|
| trimmed rising trip, farthest from 2.90 V over -40, 27 and 125 C | 2.9121 V | 2.9023 V | 2.9122 V | 2.86 to 2.94 V | sign-off run, `trim` bench, extracted |
| trim code found at 2.90 V and 27 C | 15 | 13 | 16 | | sign-off run, `trim` bench, extracted |
| trimmed drift over -40 to 125 C | 12.4 mV | 0.5 mV | 19.9 mV | at most 15 mV (stretch) | sign-off run, `trim` bench, extracted |
| untrimmed rising trip sigma, 30 mismatch samples | 20.60 mV | | | at most 30 mV | sign-off run, `trip` bench, extracted |
| untrimmed rising trip, code 16, 1 mV/us ramp with 20 mVpp of 100 kHz ripple | 2.9220 V | 2.9276 V | 2.8923 V | | sign-off run, `trip` bench, extracted |
| untrimmed falling trip, same ramp | 2.7824 V | 2.7927 V | 2.7624 V | | as the row above |
| hysteresis, same ramp | 139.6 mV | 134.9 mV | 129.9 mV | 90 to 150 mV | sign-off run, `trip` bench, extracted |
| hysteresis, 0.1 mV/us ramp without ripple | 117.6 mV | 119.0 mV | 115.3 mV | | slow-ramp design runs on earlier circuits, extracted core |
| largest trim step | 12.40 mV | | | at most 14 mV | code sweep design run, extracted |
| lockout delay, rail stepped 100 mV below the falling trip, 1 pF on `rst_n` | 1.00 us | 1.15 us | 0.86 us | at most 2 us | sign-off run, `lockout` bench, extracted |
| highest `rst_n` on a 10 us ramp from 0 to 2.80 V, VDDC at 0 V | 1.52 mV | 1.55 mV | 1.34 mV | at most 0.3 V | sign-off run, `ramp` bench, extracted |
| highest `rst_n` on a 1 ms ramp from 0 to 2.80 V, VDDC at 0 V | 0.17 mV | 0.22 mV | 0.59 mV | at most 0.3 V | sign-off run, `ramp` bench, extracted |
| worst release after 10 us and 1 ms power-ups and a dip to 1.0 V, from the rail passing 2.94 V | 0.69 us | 1.44 us | 0.57 us | at most 20 us | sign-off run, `cycle` bench, extracted |
| wrong `rst_n` edges on power cycles, brown-outs, a 10 ms power-up, slow ramps and 1 MHz ripple, VDDC at 0 V | 0 | 0 | 0 | 0 | sign-off run, `cycle`, `brownout`, `powerup`, `fallrise` and `ripple` benches, extracted |
| supply current at 3.3 V after release, `ov_en` low, the current from VDD (VDDC's current not included) | 16.80 uA | | | at most 20 uA | sign-off run, `idle` bench, extracted |
| errors in both searches, both burns and a rail cycle through the window with the engine in the loop | 0 (codes 15 and 15) | | | 0 | sign-off run, `system` bench, extracted leaves with the engine's kit buffers; every `rst_n` and `ov` edge counted (5 rises and 4 falls, 3 and 3, as expected) |
| model rising trip minus transistor rising trip, code 16 ramp | -0.35 mV | -0.39 mV | -0.37 mV | within 10 mV | sign-off run, `model` bench, model against extracted |

The trips are read as the instantaneous rail when `rst_n` crosses half the rail. On a 1 mV/us ramp without ripple the rising trip reads 3.2 to 3.9 mV above the reading at 0.1 mV/us (slow-ramp design runs). With the 20 mVpp ripple removed, the rising trip at tt moves by -0.32 mV and the falling trip by -3.0 mV (ripple pair design run). Both records come from earlier circuits, with the core alone drawn and the output stage's smaller sink.

The supply detector releases at 2.143, 2.276 and 1.981 V at tt, slow_cold and fast_hot on a 1 ms power-up (sign-off run, the detector's own configuration, extracted). Below that rail `rst_n` is held low by the detector, and above it the comparator holds it low until the rising trip.

### Overvoltage window

With `ov_en` high, `ov` is high while the rail is above the overvoltage trip. Every figure of this table comes from the sign-off run.

| figure | tt | slow_cold | fast_hot | limit | source |
|---|---|---|---|---|---|
| trimmed rising overvoltage trip, farthest from 3.50 V over -40, 27 and 125 C | 3.4893 V | 3.4930 V | 3.4809 V | 3.46 to 3.54 V | sign-off run, `ovtrim` bench, extracted |
| overvoltage code found at 3.50 V and 27 C | 15 | 13 | 16 | | sign-off run, `ovtrim` bench, extracted |
| trimmed overvoltage drift over -40 to 125 C | 17.5 mV | 9.3 mV | 26.0 mV | | sign-off run, `ovtrim` bench, extracted |
| untrimmed rising overvoltage trip, code 16, 1 mV/us ramp with 20 mVpp of 100 kHz ripple | 3.5062 V | 3.5370 V | 3.4810 V | | sign-off run, `ovtrip` bench, extracted |
| untrimmed falling overvoltage trip, same ramp | 3.3828 V | 3.4023 V | 3.3626 V | | sign-off run, `ovtrip` bench, extracted |
| overvoltage hysteresis, same ramp | 123.5 mV | 134.7 mV | 118.4 mV | 90 to 150 mV | sign-off run, `ovtrip` bench, extracted |
| `ov` assert delay, rail stepped from 3.0 or 3.3 V to 100 mV above the rising overvoltage trip, 1 pF | 1.21 us | 1.31 us | 1.13 us | at most 2 us | sign-off run, `ovassert` bench, extracted |
| `ov` assert delay, the same step 0.2 us after `ov` fell | 0.80 us | 1.18 us | 0.54 us | at most 2 us | sign-off run, `ovassert` bench, extracted |
| `ov` release delay, rail stepped from 3.6 V, or 0.2 us after an assert, to 100 mV below the falling overvoltage trip, 1 pF | 0.80 us | 0.93 us | 0.65 us | at most 2 us | sign-off run, `ovrelease` bench, extracted |
| highest `ov` on a 10 us power-up to 3.3 V, VDDC at 0 V | 1.57 mV | 1.61 mV | 1.37 mV | within 0.3 V | sign-off run, `ovramp` bench, extracted |
| highest `ov` on a 1 ms power-up to 3.3 V, VDDC at 0 V | 0.18 mV | 0.23 mV | 0.61 mV | within 0.3 V | sign-off run, `ovramp` bench, extracted |
| supply current at 3.3 V after release, window enabled, the current from VDD (VDDC's current not included) | 25.61 uA | | | at most 30 uA | sign-off run, `ovidle` bench, extracted |
| supply current at 3.3 V after release, `ov_en` low, the current from VDD (VDDC's current not included) | 16.80 uA | | | at most 20 uA | sign-off run, `idle` bench, extracted |
| model rising overvoltage trip minus transistors, code 16 ramp | -0.28 mV | -0.36 mV | -0.29 mV | within 10 mV | sign-off run, `model` bench, model against extracted |

`divider_ov` settles `base` within 1 mV of a 100 mV rail step at 3.50 V in 0.516, 0.545 and 0.492 us at tt, slow_cold and fast_hot (its own configuration, extracted). After `ov` falls, the overvoltage channel's output stage (`output_stage_ov`) holds its decision for a shorter time than the lockout's while the hysteresis moves the second core's base: `cmp` returning 0.2 us after a fall is followed by `ov` in 0.854, 1.248 and 0.573 us at tt, slow_cold and fast_hot (sign-off run, its own configuration, extracted).

## Trimming

The lockout code is found on the tester with the rail held at 2.90 V and the die at 27 C. These conditions must hold for the whole search:

| condition | value |
|---|---|
| VDD | 2.90 V |
| temperature | 27 C |
| `test_en` | high (VDD) |
| VDDC | 1.08 to 1.32 V |
| engine clock `clk` | 10 MHz |
| engine reset `reset_n` | released before `start` |
| `trim[4:0]` | any code, ignored while `force` is high |
| `target` | low for the lockout search, high for the overvoltage search, set no later than `start` |

You must supply VDDC, `clk`, `reset_n` and `test_en` independently of `rst_n`, because the search holds `rst_n` low, and a part whose untrimmed trip lies above 2.90 V never releases it. The search runs as follows:

1. A rising edge on `start` starts a successive-approximation search from the MSB. The engine raises `force`, which selects `scode`, holds the hysteresis in its lockout state and puts a half-LSB segment into the divider.
2. Each bit is set, the engine waits 16 us and keeps the bit if `flag` is high.
3. The engine then checks that `flag` is high one code below the result and low two codes above it, waiting 16 us for each. A result of 30 is checked below only, and a result of 0 or 31 sets `fail` at once.
4. The search with its check takes 112 us, after which `done` rises. You read `scode` and burn it into the `trim` straps, then drop `test_en` to VSS.

The engine reads `flag` while its `target` input is low and `flag_ov` while it is high, and takes `target` with the rising edge of `start`, so you set `target` no later than `start`. With the overvoltage window in use you run two searches at 27 C, each as above:

| search | VDD | `ov_en` | `target` | flag read | code burned into |
|---|---|---|---|---|---|
| lockout | 2.90 V | any | low | `flag` | `trim[4:0]` |
| overvoltage | 3.50 V | high | high | `flag_ov` | `ov_trim[4:0]` |

`scode` and `force` reach both dividers, and `force` holds `rst_n` and `ov` low, so neither search leaves the other channel's output undefined. You read `scode` after each search, because the second search overwrites it.

Because of the half-LSB segment, the code found is the last one whose steady mission trip lies between 6 and 18 mV below 2.90 V. At tt the search finds code 15, whose rising trip on the 1 mV/us ramp with ripple reads 2.8998 to 2.9121 V from -40 to 125 C, while code 16 reads 2.9124 to 2.9223 V (plot runs of `make plots` on the circuit of commit b1fe17a, extracted, see the first plot below). In the sign-off run the trimmed trip at tt reads 2.9121 V at worst.

## Plots

Every plot except the layout was drawn by `make plots`, which runs the decks in `benches/plots/` at tt through `signoff sim` with every leaf extracted, writes the waveforms to `build/plots/` and draws the PNGs into `doc/` with `doc/plots.py`. The decks drive the rail through 1 ohm and load `rst_n` with 1 pF, with code 16 on the straps and `test_en` low unless a caption says otherwise. The figures quoted in the captions are readings of these plot runs, not sign-off figures. The plots were drawn on the circuit of commit b1fe17a, the lockout macro before the overvoltage window, and drawn again with the same readings after commit 9a6c702 preset the decks' measures and raised the `step` and `power` decks' step limits to 100 and 200 ns. They were not drawn again with the window's circuit, whose lockout trips, delays and ramp peaks in the tables above read within 0.1 mV and 0.01 us of that circuit's.

![Rising trip against temperature](plot_trip_temperature.png)

Rising trip against temperature at tt, untrimmed (code 16) and trimmed (code 15, the code that the `trim` bench found at tt in the sign-off run), on the `trim` bench's 1 mV/us ramp with 20 mVpp of 100 kHz ripple. Run: `make plots`, decks `benches/plots/untrimmed.sp` and `benches/plots/trimmed.sp`, extracted. Code 16 read 2.9223, 2.9220 and 2.9124 V and code 15 read 2.9121, 2.8998 and 2.9014 V at -40, 27 and 125 C. The shaded band is the 2.86 to 2.94 V limit of the trimmed trip.

![Hysteresis loop](plot_hysteresis.png)

`rst_n` against the rail on a 1 mV/us fall from 2.98 to 2.65 V and rise back to 2.98 V, without ripple. Run: `make plots`, deck `benches/plots/hysteresis.sp`, extracted. The dashed lines mark the falling trip of 2.7865 V and the rising trip of 2.9119 V, 125.4 mV apart.

![Power-up](plot_power_up.png)

Power-up from 0 to 3.3 V in 100 us with 20 mVpp of 100 kHz ripple and VDDC at 0 V. Run: `make plots`, deck `benches/plots/power.sp`, extracted. The rail passes 2.90 V at 88.1 us, and `rst_n` crosses half the rail at 89.9 us, with the rail at 2.957 V.

![Brown-out](plot_brown_out.png)

Brown-outs after the power-up above: a 20 us dip to 2.6 V and a 20 us dip to 1.0 V, each with 1 us edges. Run: `make plots`, deck `benches/plots/power.sp`, extracted. In the dip to 2.6 V, `rst_n` falls through half the rail 0.58 us after the rail passes the falling trip of 2.7865 V that the hysteresis deck read. In the dip to 1.0 V, `rst_n` follows the rail down and stays at about 1.0 V until the pull-down takes it below 0.3 V, 2.9 us after the rail reaches 1.05 V. After each dip `rst_n` is released 0.61 and 0.59 us after the rail passes 2.94 V. Counted by the benches' edge count (`benches/edges.py`, which judges `rst_n` while the rail is above 1.5 V and counts a collapse of the rail as a fall), `rst_n` makes 3 rises and 2 falls, one edge for each of these events and no other. `doc/plots.py` prints each of these readings.

![Lockout step](plot_lockout.png)

Lockout: the rail steps in 100 ns from 3.3 V to 100 mV below the falling trip, with 1 pF on `rst_n`. The dashed line marks `rst_n` crossing half the rail. Run: `make plots`, deck `benches/plots/step.sp`, extracted. The deck first found a falling trip of 2.7805 V on a 4 mV/us fall, and `rst_n` crossed half the rail 0.88 us after the step.

![Core layout](core_layout.png)

Layout of the bandgap comparator core (229 um by 149.7 um), drawn by `make layout` and plotted by `make layout-png`. This is the drawn layout, not a simulation.

![Drawn leaves](leaves_layout.png)

Every drawn leaf, from the top: the core, the divider (486 um by 81 um, with the `casc` filter's meander and capacitor at its right end), the overvoltage divider (536 um by 83 um, with its header beside the switches and a 7 um capacitor), the supply detector (73 um by 127 um), `level_up` (105 um by 30 um), `level_down` (45 um by 20 um) the output stage (460 um by 34 um) and the overvoltage channel's output stage (the same drawing with one wider transistor), plotted by `make layout-png` on one scale.

## Limitations

After `ov` falls, the overvoltage channel's output stage holds its decision for a shorter time than the lockout's (its own leaf, `output_stage_ov`, with the hold timer's pull-down twice as wide), so that a rail back above the rising overvoltage trip soon after `ov` fell is reported within 2 us (see Overvoltage window). The lockout channel keeps its longer hold after a lockout.

Treat `ov_en` and `ov_trim` as straps. In the model bench's block deck, dropping the second core's `base` and `casc` to VSS in 0.1 us with the rail at 3.3 V, as taking `ov_en` low with the rail up would, drove the output stage's output high for 2.3 us. No bench of the macro toggles `ov_en`.


The balance point of the npn13G2 pair sits at a Vbe of about 0.60 V, below the 0.65 to 0.96 V over which the kit's npn13G2 card was fitted (core balance run of `make runs`, schematic core). The absolute untrimmed trip therefore carries a model risk, which the trim absorbs.

The trimmed drift over temperature misses the 15 mV stretch goal at fast_hot (19.9 mV in the sign-off run), and the trimmed trip keeps 28 mV from its 2.94 V limit at tt and fast_hot. Of the design attempts recorded in the design notes (Trimmed drift), the fourth, a divider at half its resistance with one more R2 unit, met the stretch goal at every corner on the circuit of commit 8127434 (0.7, 10.6 and 9.9 mV at tt, slow_cold and fast_hot, schematic core). The half string is built since commit b1fe17a. The extra R2 unit on the present circuit read 1.35, 25.72 and 20.19 mV in a design run and was not taken, so the figures of this sheet are of the present circuit. On the rippled 1 mV/us ramp the decision falls on one ripple cycle or the next, 10 mV apart, so the drift readings cluster near 0, 10 and 20 mV. In `make mismatch` (commit 5be34fd, an earlier circuit, extracted core, 30 samples trimmed at tt and 27 C and read at -40, 27 and 125 C) every sample trimmed without `fail`, every reading lay between 2.8751 and 2.9123 V, and 8 of the 30 drifted by more than 15 mV, up to 32.1 mV (design notes, Mismatch (DR3)).

ngspice 45 overruns the heap for each XSPICE bridge under `gear maxord=1`, the integration setting of the project's benches (valgrind, design notes). Every bench that co-simulates the search engine (`engine`, `system` and `trim`) therefore runs under `maxord=2`; the `trim` bench moved to it in the sign-off run's commit and read the same codes and trips within 0.1 mV of the run before (design notes, Trim bench under `maxord=2`). Solver stops ("timestep too small") at releases near balance met in earlier runs are recorded in the design notes; the last ones fell where a Schmitt inverter of the output stage began to flip, and both are now plain stacked inverters (design notes, Stops at the Schmitt inverters). None occurred in the sign-off run. The benches run backward Euler with trtol=3; maxord=2 and the other faster settings recorded in the design notes stopped, and KLU failed operating points with `divider_ov` disabled, so a whole run of the macro's rows with the window takes about 660 CPU minutes on this machine (README, Run time).

The divider's `base` settles within 1 mV of a 100 mV rail step in 0.451, 0.490 and 0.428 us at tt, slow_cold and fast_hot (sign-off run, the divider's own configuration, extracted), inside the 0.6 us share of the lockout budget that the plan gives it.
