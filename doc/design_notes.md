# Design notes

These notes keep the runs behind the design-review findings and every design failure met, first on the first cut (commits 0b95d41 to 0e4e41b, schematic core only) and then on the second cut with the drawn core (from commit 8cbdb0f). Each figure names the command that made it and whether the core was its schematic or its extracted layout, and every other block is schematic. Design runs were made with `signoff sim signoff/ouray_trip.toml BENCH --corner CORNER --samples 0`, which is `make sim BENCH=... CORNER=...` without the mismatch samples.

## Design-review runs

### DR1: core balance and mirror error

`make runs` sweeps the core's base through 330 kohm (the divider's source resistance) with the rail at 3.3 V and `casc` at 0.74 of it, at tt and 27 C, and reports the balance point. The table is the first cut's, and the second cut's is under Core balance (DR1).

| run | VB* | Vbe2 at balance | core current | current per Q2 unit |
|---|---|---|---|---|
| nominal core | 1.0263 V | 0.5738 V | 2.03 uA | 31.7 nA |
| MP1 1 % wider | 1.0249 V | 0.5737 V | 2.02 uA | 31.6 nA |

A 1 % wider mirror output device lowers VB* by 1.4 mV, which is about 3.8 mV at the rail through the divider ratio of 2.8. The source degeneration of 0.2 V keeps this well under the 0.66 V per unit error that an undegenerated mirror gives at the base. Vbe2 sits at 0.57 V, below the 0.65 to 0.96 V over which the kit's npn13G2 card was fitted, so the absolute VB* carries a model risk that the trim absorbs.

The untrimmed trip over the 30 mismatch samples of the `trip` bench at tt had a sigma of 19.6 mV in the sign-off run of commit 730f6ab, against the 30 mV limit and the 22 mV target.

### DR2: no core supply

The `ramp` and `cycle` benches hold VDDC at 0 V at every corner. In the sign-off run of commit 730f6ab (`bash .ci/run` on a clean clone) the highest `rst_n` during the 10 us and 1 ms ramps to 2.80 V was at most 0.6 mV at tt, 0.8 mV at slow_cold and 0.6 mV at fast_hot, and the `cycle` bench counted no errors at any corner.

`make runs` also runs `benches/runs/vddc_loss.sp` at tt: test mode with `force` high from 30 us, VDDC removed at 60 us, `test_en` dropped at 90 us. The figures below come from that deck run by hand on the circuit of commit 31155af (every block as its schematic, as `make runs` builds it).

| time | condition | `rst_n` | `force_hv` |
|---|---|---|---|
| 28 us | VDDC up, `force` low | 3.30 V | 0 V |
| 58 us | `force` high | 0 V | 3.30 V |
| 88 us | VDDC removed, `test_en` still high | 3.30 V | 0 V |
| 118 us | `test_en` low | 3.30 V | 0 V |

With `test_en` low, the mission state, `force_hv` is low whatever VDDC and the engine do. In test mode the shifter's latch keeps its last state once VDDC is lost, so since commit 31155af each level shifter also takes VDDC as a third series gate of its output NAND, under a weak pull-up that turns the output low when a lost VDDC opens the stack. In the run above `force_hv` fell 7 ns after VDDC and `rst_n` rose 8 ns later, with one `rst_n` edge for each change of state (two rises and one fall after power-up, counted from the saved waveform).

The pull-up draws 0.24 to 0.63 uA while a shifter's output is high in test mode, and nothing in mission, where `test_en` already holds the NAND's output high. This was read on the shifter alone at tt 3.3 V, slow_cold 2.4 and 3.6 V with VDDC at 1.08 V, and fast_hot 3.6 V with VDDC at 1.32 V, and at each the output stayed high with VDDC up and fell with VDDC lost.

### DR4: release on slow and fast power-ups

The `cycle` bench powers up in 10 us and in 1 ms and dips to 1.0 V, with VDDC at 0 V. `release_us` is the longest time from the rail passing 2.94 V to `rst_n` rising through half the rail. The sign-off run of commit 730f6ab gave 0.86 us at tt, 1.19 us at slow_cold and 0.77 us at fast_hot, all against the 20 us limit, so the supply detector leaves its off state on the 1 ms ramp as well.

## Design failures

These failures were met while the first cut was built, in design runs of the schematic (at tt unless a corner is named) with `signoff sim` on the bench named or with short decks of one block that were not kept. The runs' commits were not recorded. Every fix is in commit 0b95d41 unless the note names a later one.

**VB* rose with temperature.** With R2 at 250 kohm VB* rose from 1.073 V at -40 C to 1.102 V at 125 C, about 0.18 mV/K, too much PTAT. R2 was cut to 224 kohm, which leaves 2.7 mV of spread from -40 to 125 C in a DC sweep of the core alone.

**Default sink moved the trip by 38 mV.** The output stage's first sink on `cmp` drew 23 nA, varying from 15 to 35 nA over the corners. The degenerated core gives only 1.7 nA of output current per mV at the base, so the sink shifted the balance by 14 mV at the base and 38 mV at the rail. The sink of commit 0b95d41 is five 0.5u/20u devices in series and draws a few nA. Commit d38dd66 shortens each device to 2u (see Dead core and the default sink).

**Solver stopped with Q1 saturated.** In lockout `cmp` fell to 0.46 V, Q1 saturated deeply and the transient stopped with "timestep too small" at each flip. A clamp NMOS (MCL, gate on `casc`, a quarter of MC1's W/L) holds `cmp` just under Q1's collector, so Q1 never saturates, and the swing that the output stage needs is smaller.

**Hysteresis switch kicked the base.** With the hysteresis segment in the middle of the string, its switch's gate swing coupled into the high-impedance string. At slow_cold the base rose by 6 mV each time lockout was asserted, and the loop settled into a relaxation oscillation at the falling trip. The hysteresis segment is the top one, where its switch's kick lands on a node held by the rail and dies in nanoseconds.

**Chatter at the trip.** Near balance `cmp` moves slowly, and the ripple moved it back across the output stage's 21 mV window before the hysteresis took hold. In commit 0b95d41 the first stage sinks about three times more while released (MN1W, MN1E), which opens a window of a few hundred mV on `cmp`, and the hysteresis switch is driven at about 0.1 uA, so the base moves over a microsecond and the core's short wrong-way swing after a fast base step cannot undo the decision. Commit 8cbdb0f replaced the window with the decision hold.

**Symmetric level-shifter latch.** With VDDC absent both latch inputs are off, so the cross-coupled pair rose with the rail in a perfectly balanced state, and the solver stopped where it resolved. The latch has a stronger MLP1 and a keeper on `q` (MQD), so it powers up with `q` low and still has no static current.

**Weak pull for a lost VDDC.** A long NMOS pull on the latch output, meant to define it when VDDC is lost, drew 7.4 uA while the output was high and could not flip the latch once VDDC was gone. It was removed, and `test_en` gates every shifter. Commit 31155af puts VDDC itself into each shifter's output gate under a pull-up that draws current only in test mode (see DR2).

**Remaining solver stops at regenerative edges.** Even with the circuit fixes above, some runs stopped with "timestep too small" at a flip, seemingly at random between corners and mismatch seeds (5 of the first 30 mismatch samples). Raising gmin to 1e-10 made them pass but moved the trip by 22 mV, because it loads every junction of the 160 HBTs, so it was rejected. Backward Euler integration (`maxord=1`) with `reltol=1e-4` and `trtol=1` completed every failing case with results within 0.1 mV of each other, and is the setting of every bench. Each node also carries `rshunt=1e12`. The npn13G2 units run with self-heating off (`selft=0`), because at 30 nA a unit warms by far under 1 mK and the thermal node stalls the solver at low current. In the second cut `cshunt=1e-16` was added by commit 414d21c, dropped by commit 12bd8d4 and restored by commit 2a13c45, and the benches that co-simulate the engine run under `maxord=2`.

**Trim straps as stiff nodes.** A strap through 1 kohm into a bare gate made a picosecond node that stopped the solver. The top level carries 20 fF of estimated wire load on every input port.

**Engine clock set the time step.** With the 10 MHz clock as an analog source through a kit buffer, the search alone ran for more than 18 CPU minutes, because every clock edge set the time step of the whole macro. The clock is a digital oscillator inside the co-simulation, and it reaches no analog block. The engine's dac bridges give 1 ns edges, because 200 ps edges into the kit buffers stopped the solver at a code change.

**Search check failed at slow_cold.** The engine re-measured the final code after a rejected code above it. Near balance the core gives about 1.7 nA per mV at the base, so `cmp` took more than 16 us to climb from its clamp level to the output stage's threshold, and the check read the final code as low and set `fail` (slow_cold process at 27 C, where the rail sat within a few mV of the code-16 search trip). The check of commit 0b95d41 waits 64 us for each of its two codes, while the search keeps 16 us a bit. A faster core (more current, less capacitance on `cmp`) would shrink the window of parts that need the longer check, and commit 8cbdb0f made the core faster and replaced the check (see Faster core and Robust check).

**Benches that ignored the corner's rail.** The `trip` and `ramp` decks first ran fixed ramps that never used `{vdd}`, which the sign-off tool refuses. Since commit f4524a3 the `trip` bench powers up to the corner's rail before its slow fall and rise, and the `ramp` bench goes on to the corner's rail after each ramp and hold and checks that `rst_n` releases, so a dead output can no longer pass the ramp rows.

**Dead-core case of the output stage deck.** The output stage's block deck has a case in which the core only leaks 5 nA into `cmp` while `valid` is high. With the default sink at a few nA that case releases `rst_n`, and since commit f4524a3 it stays in the deck as a listed miss (`output_stage_dead_core`). In the whole macro `valid` rises at 1.98 V or more, where the divider already holds the base above 0.7 V and the core conducts, so below VB* Q1 should pull `cmp` down with far more than a few nA. That current was not measured on its own, but the `ramp` and `cycle` benches, which cover those rails, pass at every corner. Commit d38dd66 sizes the sink at ten times the 3.25 nA that a dead core's mirror sends into `cmp` at fast_hot, and the case now passes (see Dead core and the default sink).

**Search result read as code 0.** The first `system` deck compared the scode levels with `0.5*vcore` in its control block, where the `.param vcore` is not a vector, so every bit read low and the burned code was 0. The deck measures VDDC itself and compares with half of it.

**Co-simulation lost in a second transient.** The `system` deck first ran the search and the rail cycle as two transients with the code burned between them by `alter`. The second transient could not restart Icarus ("mismatched XSPICE/co-simulator input counts"), which the sign-off tool counts as an error. The deck is one transient, and a tester stand-in (a flop and two switches for each strap) burns the code at 235 us.

**Measures lost between plots.** The `ramp` and `lockout` decks printed figures that were measured in an earlier transient, after a later one had made a new plot current, so ngspice found no such vector. Each figure is kept in a control variable when it is measured. In the first `lockout` deck the two steps ran as separate transients re-armed by `alter` inside a loop, and the step from 3.6 V never asserted `rst_n`, while the same step run on its own did. The cause was not found. Both steps run in one transient.

**Wrong kit in the environment.** The machine's shell sets `PDK=sky130A`, which the Makefile's `PDK ?=` did not override, so the kit's `.spiceinit` loaded sky130 OSDI paths. The Makefile sets `PDK := ihp-sg13g2`.

**Supply detector window.** A first detector (an rppd tap into an NMOS with a long PMOS load) had a rising threshold from 1.86 to 2.86 V over the corners, with slow_cold above the 2.55 V budget, because the load current grows with the square of the rail. The detector of commit 0b95d41 sets its current with R1 and trips where a PMOS Vsg plus an NMOS Vgs fits the rail, from 1.98 to 2.27 V over five corners in its block bench (`make block BLOCK=supply_detector` at tt, other corners by editing the deck's library lines).

## Second cut

Running the first cut against cases that its benches did not hold showed six faults (F1 to F6 in the design review table). Three of them changed the architecture, and the changed plan was reviewed before it was built (C1 to C4). This section keeps the runs behind the fixes, which start with commit 8cbdb0f. Unless a line says otherwise, the core is its extracted layout and the other blocks are schematic.

### Decision hold

Since commit 8cbdb0f the output stage holds its decision in a latch after every change of `lock`, and the window on `cmp` is gone. The latch opens again when a copy of `lock`, delayed by a current-starved inverter into a 30 fF MIM capacitor and a Schmitt inverter (a plain stacked inverter since commit 994d53f, see Stops at the Schmitt inverters), agrees with `lock`. It is cleared to lockout while `valid` is low, and `valid` and `force` reach `lock` without passing it.

Since commit cdaab34 the pull-down of the delay inverter is about half its pull-up and both are starved at tens of nanoamps, so the hold lasts about 0.8 us after a release and about 1.5 us after a lockout. The hysteresis switch is driven at about 0.1 uA, so the base moves over a few tenths of a microsecond and settles inside the hold.

Commit fb0971e added a clamp that tied `sense`, the node between the first stage and the Schmitt inverter, to the held decision through two minimum-size pairs while the latch held, so that the core's wrong-way swing could not flip the Schmitt inverter behind the closed latch. Commit 736cb06 removed it (see Sense clamp removed), and the latch alone keeps such a flip from `rst_n`. Commit d38dd66 adds a PMOS (MPU) that holds `sense` at the rail while `valid` is low, so that the Schmitt inverter does not flip slowly in subthreshold during a power-up (see Power-up stop at 0.78 V).

The `cycle` bench counts every `rst_n` edge with `benches/edges.py` (commit 8cbdb0f), which only calls a level high above 70 % and low below 30 % of the rail, judges it only while the rail is above 1.5 V, and counts a fall when a collapsing rail pulls `rst_n` down with it. The first cut failed this count at tt (design run of commit 0e4e41b's circuit with the new bench): two rises and one fall on the 10 ms power-up, three rises and two falls on the 0.5 mV/us fall and rise, and three rises and two falls on the 1 mV/us ramp with 40 mVpp of 1 MHz ripple, against one, two and two rises and none, one and one falls.

### Trim bench draws

Since commit 8cbdb0f the search and every trip run of the `trim` bench share one device text, engine buffers included. `tests/test_trim_draws.py` runs both decks' devices with seed 2 and the kit's mismatch sections at 2.90 V on code 16 and reads `cmp`, the base, the emitter node and the mirror gate: the readings agree to every printed digit. The same devices without the engine buffers gave `cmp` at 2.618 V instead of 1.403 V, because another draw put that part on the other side of its balance.

### Robust check

The engine of commit 8cbdb0f fails codes 0 and 31 at once, checks `flag` high at c-1 and low at c+2, and checks c = 30 at 29 only. Every wait is 16 us, so a search with its check takes 112 us. `make rtl-test` runs 880 searches, among them a comparator that is random, late or chattering within 2 mV of the search trip, swept from -170 to +170 mV in 1 mV steps. No check failed, and searches that ended one code away are printed. Run against the first cut's engine (commit 0e4e41b), the same test failed 8 of its 10 cases, and 69 of the 341 near-balance parts set `fail`.

### Faster core

Since commit 8cbdb0f the core current is three times the first cut's: R1 is 16 units and R2 93 units of 1 um by 2.875 um, and RS1 and RS2 are 22 units of 1 um by 11.5 um each. Three times the current with R2/R1 kept at 6.25 made the trip drift by 47 mV from -40 to 125 C at tt in a DC balance sweep of the core behind the divider, with `cmp` held 0.9 V below the rail (design runs, schematic core with single resistors, not kept), because VB*'s zero-slope point moves with the current and the base current of the 160 units grows from 5.5 to 21.8 nA over the range. The same sweeps at tt, ss and ff gave these drifts for the candidate ratios, and 93 to 16 was chosen:

| R2/R1 units | tt | ss | ff |
|---|---|---|---|
| 93/16 (5.81) | -3.9 mV | +16.9 mV | -16.7 mV |
| 81/14 (5.79) | -7.1 mV | +13.7 mV | -19.9 mV |
| 47/8 (5.88) | +3.5 mV | +24.3 mV | -9.3 mV |
| first cut, 25/4 at 1x current | +1.4 mV | +15.5 mV | -7.8 mV |

On 1 mV/us and 0.1 mV/us ramps without ripple at tt, code 16, the rising trip of the three-times core read 2.9052 and 2.9017 V (3.5 mV apart), against 2.8935 and 2.8872 V (6.3 mV) for the first cut (design runs, schematic, single resistors, divider re-ratioed for the higher VB*). Twice the current gave 4.6 mV.

Since commit affb4d5 each trim segment is 2^i LSB plus the resistance of one closed switch (about 250 ohm, or 0.95 um of the 1 um rppd), so a carry that closes i switches and opens one still moves the trip by one LSB. Before that commit the steps at tt read 11.4 mV for the LSB and 12.0, 12.7, 13.3 and 14.1 mV at the carries into bits 1 to 4 (design run of `signoff sim benches/runs/design.toml codesweep --corner tt`, which reads the base on every code in search mode and scales it to 2.90 V at code 16). With it the same run gave steps from 11.92 to 12.20 mV, against the 14 mV bound of DR9.

### Trim centring

Before commit affb4d5 the half-LSB segment was shorted during the search, as in the first cut, and the `trim` bench read the trimmed trip at 27 C 11.5 mV above 2.90 V at tt and 12.1 mV above at slow_cold (design runs, extracted core). The cause given in commit affb4d5, a decision on the rippled 1 mV/us ramp about 10 mV above the steady trip, is backed by no recorded run. The slow-ramp records give 3.2 to 3.9 mV between 1 and 0.1 mV/us, and the ripple puts the decision on a crest, once for every 10 mV of rail (see Trimmed drift). Since commit affb4d5 the segment is shorted in mission and in the string during the search, which moves the code found half an LSB down. The design run recorded in that commit (`signoff sim signoff/ouray_trip.toml trim --samples 0`, extracted core) gave these codes and trimmed trips:

| corner | code | 27 C | -40 C | 125 C | drift |
|---|---|---|---|---|---|
| tt | 15 | 2.8919 V | 2.8917 V | 2.8922 V | 0.5 mV |
| slow_cold | 14 | 2.9010 V | 2.9018 V | 2.9117 V | 10.7 mV |
| fast_hot | 17 | 2.9021 V | 2.9114 V | 2.8923 V | 19.1 mV |

The stretch drift row misses at fast_hot by 4 mV. One R2 unit more would move every drift by about +7 mV, which would trade it for about 18 mV at slow_cold, so the ratio stayed (see Trimmed drift).

### Trimmed drift (stretch row)

The trim sets a divider ratio at 27 C, which moves the trip's level but not its slope (DR3), so the drift over -40 to 125 C is the slope that the core and the divider leave at each corner. The stretch row asks for at most 15 mV at every corner, and the clean-clone run of commit 8127434 read 1.67 mV at tt, 11.02 mV at slow_cold (rising towards 125 C) and 19.71 mV at fast_hot (falling towards 125 C). The trip is read on a 1 mV/us ramp with 20 mVpp of 100 kHz ripple, where the decision falls on a ripple crest, once for every 10 mV of rail. A reading therefore moves in steps of about 10 mV and a drift reads near 0, 10 or 20 mV (the fast_hot readings 2.9119, 2.9017 and 2.8922 V lie one crest apart).

Four attempts were made, each a design run in a copy of the project, extracted core unless stated. Commit 242d834 records attempts 1 to 3, commit 0a67ccb attempt 4 on the schematic core, and commits 537c303, 59a02da and 11ec7d9 attempt 4 drawn.

1. Other R2/R1 ratios (47/8, 81/14 and 93/16, DC balance sweeps of the schematic core, the table under Faster core). The slopes at ss and ff lie about 34 mV apart for every ratio, so a ratio only trades one corner against the other, and 93/16 was kept.
2. The divider at half its resistance: every rppd segment of the string at half its length (the switch's share of each trim segment kept at 0.95 um), and the `casc` capacitor at twice its area (36.8 um square) to keep its time constant. A DC sweep of the core and the divider at code 16 (core output unloaded, design run not kept) put the core's base current at 5 to 20 nA (tt), 8 to 32 nA (ss) and 3 to 13 nA (ff) over -40 to 125 C. Through the tap's source resistance, about 335 kohm at the nominal sheet resistance, a hand estimate puts the lift of the trip at 14, 21 and 8 mV, so the base current accounts for about 13 mV of the spread between ss and ff, and half the tap's resistance halves it. `signoff sim signoff/ouray_trip.toml trim --corner C --samples 0 -j 1` in the copy (`trim` bench under `maxord=2`) read 0.36 mV at slow_cold (code 14; 2.9022, 2.9022 and 2.9019 V at -40, 27 and 125 C) and 19.75 mV at fast_hot (code 16; 2.9019, 2.8921 and 2.8821 V). tt was not run. The divider would draw about 2 uA more.
3. That divider with R2 at 95 units (R2/R1 5.94), since the layout script drew R2 only with an odd count until commit 537c303. The layout was redrawn and extracted in the copy, LVS not run. Under `maxord=2` the searches at tt and slow_cold stopped with "timestep too small" at `xdut.xdivider.nh` and `xdut.xdivider.sel[3]`, 2.7 and 2.6 us after the search started, and the 125 C trip run at fast_hot at the Q1 unit `xdut.xcore.x365` at 173.0 us, 0.6 us after the release. Each deck rerun alone under `maxord=1` gave codes 13, 12 and 14 at tt, slow_cold and fast_hot, and trips of 2.8922, 2.8909 and 2.8899 V at tt (2.4 mV), 2.8911, 2.9019 and 2.9117 V at slow_cold (20.6 mV), and 2.8913, 2.8915 and 2.8921 V at fast_hot (0.8 mV), at -40, 27 and 125 C.
4. That divider with R2 at 94 units (R2/R1 5.875), with the core as its schematic, because the layout script could not yet draw it (`signoff sim signoff/ouray_trip.toml trim --corner C --samples 0 -j 1 --schematic` in the copy, `trim` bench under `maxord=2`). It found codes 14, 13 and 15 at tt, slow_cold and fast_hot, with trips of 2.8923, 2.8923 and 2.8916 V at tt (0.7 mV), 2.8916, 2.9022 and 2.9008 V at slow_cold (10.6 mV), and 2.8915, 2.8922 and 2.8823 V at fast_hot (9.9 mV), at -40, 27 and 125 C. The 125 C trip run at tt stopped with "timestep too small" under `maxord=2` at the Q2 unit `xdut.xcore.xq2[31]`, 172.8 us in, after its release. Rerun alone under `maxord=1` it completed, and so did the -40 and 27 C decks, within 0.05 mV of their `maxord=2` readings.

The two extra R2 units of attempt 3 moved the slopes at slow_cold and fast_hot by about +10 mV a unit, and the half-resistance divider shrank the spread between those two slopes from about 28 to about 20 mV. Attempt 4 centres them and meets the stretch row at every corner on the schematic core and nominal devices.

**Attempt 4 drawn.** Commit 537c303 lets the layout script draw an even R2 count, with two central R2 units between the halves of R1 in place of one, which keeps both centroids at the middle of the row. With the 93 units of commit 8127434 it draws the same core, and KLayout's layout comparison of the GDS before and after the change found identical geometry. In a copy with attempt 4's sizes (R2 at 94 units, the divider at half its resistance) the drawn core passed DRC, LVS, extraction and the `core` bench at every corner (`signoff run signoff/ouray_core.toml --only drc,lvs,pex,spec`, which leaves out the lock, which the copy cannot reach, and the planted fault), and the project's LU.b and wide-metal script passed. With that extracted core the `trim` bench (`maxord=2`) gave these results:

- fast_hot met the stretch row, 10.11 mV (code 15; 2.8875, 2.8918 and 2.8817 V at -40, 27 and 125 C).
- The searches at tt and slow_cold stopped with "timestep too small" at `xdut.xdivider.sel[3]` and `sel[4]`, 117.7 and 118.1 us in, where the check changes the code. Run alone with a 50 ns maximum step, as the `system` bench uses, a copy of the tt search deck completed (code 14, `done` high, `fail` low), and so did the slow_cold search (code 13). Under `maxord=1` the tt copy ended with a segmentation fault (exit 139) at its first step, twice, as the heap overflow under that setting would explain.
- The trip decks of both codes were run alone (`maxord=2`, the bench's 100 ns step). At tt they read 2.8914 V at -40 C and 2.8924 V at 125 C, and the 27 C deck stopped at 174.1 us, just after its release, at the Q1 unit `xdut.xcore.x236`, and read 2.8913 V with a 50 ns step. At slow_cold they read 2.8881 V at -40 C and 2.9021 V at 27 C, and the 125 C deck stopped 4.7 us into its power-up at the same unit and read 2.8941 V with a 50 ns step.

Drawn, attempt 4 drifts by 1.1 mV at tt, 14.0 mV at slow_cold and 10.11 mV at fast_hot, under the stretch row at every corner, but four of its nine decks needed a 50 ns step that the circuit of commit 8127434 does not. The solver stop at the switches' gates of the half-resistance divider has to be found before attempt 4 can be built.

**Attempt 4's other rows.** These were run at tt only, in the same copy with the drawn core (`signoff sim signoff/ouray_trip.toml BENCH --corner tt --samples 0 -j 1`, and `signoff sim benches/runs/design.toml BENCH` for the records). The figures of the circuit of commit 8127434 are in brackets.

- Supply current 15.46 uA (13.15 uA), limit 20 uA.
- Lockout delay 1.17 us (1.41 us).
- `trip` bench at code 16 rising at 2.9222 V and falling at 2.7823 V, a hysteresis of 139.8 mV (125.0 mV), limit 90 to 150 mV.
- Slow-ramp record 117.6 mV of hysteresis at 0.1 mV/us and 4.01 mV between the two ramp rates (F4 bound 5 mV).
- Code sweep steps of 11.89 to 12.26 mV (DR9 bound 14 mV).

The bench-ramp hysteresis rose by 15 mV at tt while the slow-ramp hysteresis stayed where it was, so the `trip` bench was also run at the other corners. It read 139.0 mV at slow_cold (rising 2.9314 V, falling 2.7924 V) and 123.9 mV at fast_hot (2.8883 and 2.7644 V), against 138.9 and 129.7 mV on the circuit of commit 8127434, inside the 90 to 150 mV row. No other corner of the other rows, no mismatch sample and no crossing was run.

**Why attempt 4 is not built.** The divider's change moves every row that reads the trip, the hysteresis or the supply current (about 2 uA more), and the divider's design records (code sweep, slow-ramp hysteresis, crossings, mismatch), which a whole sign-off run and new records have to show. The searches and trips of attempts 3 and 4 also stopped the solver under `maxord=2`, the `trim` bench's setting, where the circuit of commit 8127434 does not. The design keeps the divider and R2 of commit 8127434, and the row stays listed with its figure of 19.71 mV until attempt 4 is drawn and signed off.

**Attempt 4 carried to the present circuit (attempt 5).** Commit b1fe17a builds attempt 4's divider, the half string, for the divider's settling row, and its clean-clone run read the drift at 12.37, 0.48 and 19.93 mV at tt, slow_cold and fast_hot with R2 at 93 units. In a copy of that commit with R2 at 94 units (schematic and `layout/bandgap_comparator.tcl`; the core passed DRC, LVS and its `core` bench at every corner in `signoff run signoff/ouray_core.toml --only drc,lvs,pex,spec`), `signoff sim signoff/ouray_trip.toml trim --corner C --samples 0 -j 1` found codes 13, 12 and 14 with no solver stop and read 2.8913, 2.8910 and 2.8924 V at tt (1.35 mV), 2.9021, 2.8864 and 2.9121 V at slow_cold (25.72 mV) and 2.8917, 2.9014 and 2.8812 V at fast_hot (20.19 mV), at 27, -40 and 125 C. On the present circuit, with the drawn leaves, the larger sink and the stacked inverters, the extra R2 unit steepened slow_cold by about 25 mV and left fast_hot where it was, so it was not taken, and R2 stays at 93 units. Over five attempts the trips at slow_cold and fast_hot have kept slopes about 20 mV apart or more whatever the ratio and the divider, read in steps of one ripple crest (about 10 mV); the row would need a change to the core's temperature behaviour, such as a curvature correction, which was not attempted.

### Records of the second cut

These runs were made on the circuit of commit fb0971e with the default solver and `cshunt=1e-16` (the setting of commit 6703750), the core as its extracted layout unless a line says otherwise.

**Core balance (DR1).** `make runs`, schematic core at tt and 27 C, base through 330 kohm, `casc` at 0.74 of the rail:

| run | VB* | Vbe2 at balance | core current | current per Q2 unit |
|---|---|---|---|---|
| nominal core | 1.02477 V | 0.6009 V | 5.63 uA | 87.9 nA |
| MP1 1 % wider | 1.02299 V | 0.6007 V | 5.61 uA | 87.6 nA |

A 1 % wider mirror output device lowers VB* by 1.8 mV, about 5.0 mV at the rail through the divider ratio of 2.82 at code 16. Vbe2 sits at 0.60 V, still below the 0.65 to 0.96 V over which the kit's npn13G2 card was fitted. The table was printed by `make runs` with the KLU solver of commit 414d21c, and a DC run with the default solver printed the same digits (VB* 1.024769 V, 5.628 uA).

**Crossings of the ranges.** `make crossings` runs three blocks at the crossings: the core alone (`benches/runs/crossings.toml`, bench `core`, extracted core), the level shifters (bench `levels`) and the divider (bench `codesweep`). The corners are slow_cold_high (ss, 3.6 V, -40 C, resistors, capacitors and HBTs wcs), fast_hot_low (ff, 2.4 V, 125 C, bcs), slow_res_fast (ss MOS and wcs HBTs with bcs resistors and capacitors, 3.3 V, 27 C) and fast_res_slow (ff MOS and bcs HBTs with wcs resistors and capacitors, 3.3 V, 27 C).

| corner | core errors | core decision, rising / falling rail | slowest level-shifter edge |
|---|---|---|---|
| tt | 0 | 2.9009 / 2.8834 V | 3.08 ns |
| slow_cold_high | 0 | 2.9222 / 2.9026 V | 5.76 ns |
| fast_hot_low | 0 | 2.8805 / 2.8624 V | 3.32 ns |
| slow_res_fast | 0 | 2.9426 / 2.9224 V | 5.28 ns |
| fast_res_slow | 0 | 2.8815 / 2.8662 V | 2.18 ns |

The level shifters also gave 5.60 ns at slow_cold and 2.36 ns at fast_hot, all against the 1 us budget. With VDDC added as a third series gate of each shifter's output NAND (DR2), `signoff sim benches/runs/design.toml levels --samples 0` on commit 31155af gave slowest edges of 5.05 ns at tt, 6.64 ns at slow_cold, 4.71 ns at fast_hot, 7.34 ns at slow_cold_high, 5.21 ns at fast_hot_low, 8.31 ns at slow_res_fast and 3.64 ns at fast_res_slow, with no error. The core bench runs the core alone behind the divider's string at code 16 in its lockout state, untrimmed, on a 1 mV/us ramp with 20 mVpp of 100 kHz ripple up and then down. With no hysteresis in that string, the 15 to 20 mV between its rising and falling decisions is the core's delay on the ramp both ways. slow_res_fast decides 43 mV high, within the trim range. No case failed.

**Slow-ramp hysteresis and the ramp pair (F4, F5).** `make runs` runs `benches/runs/slowramp.sp` at tt, slow_cold and fast_hot, code 16, without ripple: a fall and rise at 0.1 mV/us, then at 1 mV/us.

| corner | falling / rising trip at 0.1 mV/us | hysteresis at 0.1 mV/us | rising trip at 1 mV/us | 1 minus 0.1 mV/us rising |
|---|---|---|---|---|
| tt | 2.7787 / 2.8963 V | 117.6 mV | 2.8999 V | 3.7 mV |
| slow_cold | 2.7935 / 2.9125 V | 119.0 mV | 2.9164 V | 3.9 mV |
| fast_hot | 2.7551 / 2.8704 V | 115.3 mV | 2.8736 V | 3.2 mV |

tt and fast_hot come from `make runs` and `signoff sim benches/runs/design.toml slowramp --corner fast_hot --samples 0` with the default solver and `cshunt=1e-16`. With that setting the slow_cold run stopped at the lockout of its slow fall (see Sense clamp, and heap corruption under KLU). Its line comes from the same run on commit da218a6, which simulates the drawn core with self-heating off (`signoff sim benches/runs/design.toml slowramp --corner slow_cold --samples 0`), and agrees within 0.1 mV with a run on the circuit of commit cdaab34, before the sense clamp and `cshunt`. The hysteresis is centred on the specification's 120 mV within 5 mV at every corner, and the two ramp rates differ by at most 3.9 mV, within the 5 mV of F4.

**Code sweep (DR9).** `signoff sim benches/runs/design.toml codesweep --corner tt --samples 0` reads the base on every code in search mode and scales it to 2.90 V at code 16. Its steps ran from 11.92 to 12.20 mV at tt with the default solver and gmin and without `cshunt` (the steps that commit affb4d5 records; the sweep settles each code before it reads it). At the crossings the same sweep gave 11.40 to 12.77 mV at slow_cold_high, 11.86 to 12.47 mV at fast_hot_low and 11.69 to 12.83 mV at slow_res_fast (`make crossings`, default solver with `cshunt`), all under the 14 mV bound. The fast_res_slow sweep of that run was stopped unfinished to free the machine for a sign-off run. There a run of the same divider with gmin 1e-13, whose commit was not recorded, gave 11.81 to 12.19 mV, and `signoff sim benches/runs/design.toml codesweep --corner fast_res_slow --samples 0 -j 1` on commit 194ad5f, default solver with `cshunt`, gave 11.81 to 12.19 mV (largest 12.19 mV), so every crossing of the code sweep is recorded.

**Ripple pair (DR6).** `signoff sim benches/runs/design.toml trippair --corner tt --samples 0` runs the `trip` bench's ramp with its 20 mVpp of 100 kHz ripple and then without it. It read a rising trip of 2.8997 V with the ripple and 2.9000 V without, a shift of -0.32 mV against the 10 mV ripple term of the trip budget, and a falling trip of 2.7725 V against 2.7755 V (-3.0 mV). A run on the circuit of commit cdaab34, before the sense clamp and `cshunt`, had read -0.14 and -3.0 mV.

**Mismatch (DR3).** `make mismatch JOBS=4` on a clean clone of commit 5be34fd (started 2026-12-25 22:58, finished 2026-12-26 01:31) calls `signoff sim benches/runs/design.toml trim --corner tt --samples 30 -j 4` (extracted core, the sign-off solver setting). It trimmed each of the 30 mismatch samples with the engine at tt, 27 C and 2.90 V, and read its rising trip on the `trim` bench's 1 mV/us ramp with 20 mVpp of 100 kHz ripple at 27, -40 and 125 C. Every sample completed: no search set `fail`, no run stopped, and no search log holds a "time reversal".

The commits after 5be34fd change the level shifters (the VDDC gate of commit 31155af, DR2) and the `system` and `cycle` benches, and the nominal part at tt read the same code and the same three trips on commit 31155af. The VDDC gate adds devices to every level shifter, and a mismatch draw depends on the order of the instances (F2), so the 30 samples of a circuit with the gate need not be the draws recorded here. The untrimmed sigma over the same 30 seeds read 18.6 mV in the clean-clone runs both before (commit 0e439dd) and after the change (commit 2b3f1fb), which suggests that the core's draws did not move but does not show it. `make mismatch` was not repeated.

| sample | code: 27 / -40 / 125 C, drift |
|---|---|
| nominal | 15: 2.8911 / 2.8907 / 2.8924 V, 1.67 mV |
| 1 | 13: 2.8894 / 2.8923 / 2.9022 V, 12.85 mV |
| 2 | 18: 2.9023 / 2.9122 / 2.8801 V, 32.07 mV |
| 3 | 15: 2.8913 / 2.8908 / 2.8924 V, 1.54 mV |
| 4 | 17: 2.9023 / 2.9016 / 2.8924 V, 9.91 mV |
| 5 | 11: 2.8881 / 2.8805 / 2.9123 V, 31.84 mV |
| 6 | 14: 2.9021 / 2.8907 / 2.9024 V, 11.63 mV |
| 7 | 16: 2.8915 / 2.8870 / 2.8804 V, 11.12 mV |
| 8 | 17: 2.8889 / 2.9020 / 2.8811 V, 20.90 mV |
| 9 | 13: 2.9021 / 2.8916 / 2.9022 V, 10.56 mV |
| 10 | 14: 2.8892 / 2.8915 / 2.8880 V, 3.50 mV |
| 11 | 13: 2.9021 / 2.8919 / 2.9017 V, 10.12 mV |
| 12 | 17: 2.8913 / 2.9023 / 2.8822 V, 20.05 mV |
| 13 | 15: 2.9023 / 2.9023 / 2.9022 V, 0.08 mV |
| 14 | 13: 2.9022 / 2.8920 / 2.9005 V, 10.23 mV |
| 15 | 16: 2.9022 / 2.9014 / 2.8899 V, 12.25 mV |
| 16 | 14: 2.8863 / 2.8904 / 2.8855 V, 4.87 mV |
| 17 | 14: 2.9021 / 2.8915 / 2.9022 V, 10.74 mV |
| 18 | 15: 2.9022 / 2.9022 / 2.8908 V, 11.40 mV |
| 19 | 17: 2.9011 / 2.9123 / 2.8917 V, 20.54 mV |
| 20 | 17: 2.9023 / 2.9013 / 2.8924 V, 9.93 mV |
| 21 | 17: 2.9023 / 2.9005 / 2.8923 V, 10.01 mV |
| 22 | 16: 2.8885 / 2.9023 / 2.8751 V, 27.24 mV |
| 23 | 14: 2.8870 / 2.8911 / 2.9021 V, 15.08 mV |
| 24 | 16: 2.8886 / 2.9021 / 2.8924 V, 13.55 mV |
| 25 | 15: 2.9014 / 2.9021 / 2.9016 V, 0.71 mV |
| 26 | 17: 2.9023 / 2.9000 / 2.8923 V, 10.05 mV |
| 27 | 18: 2.9012 / 2.9122 / 2.8923 V, 19.81 mV |
| 28 | 16: 2.9023 / 2.9020 / 2.8923 V, 9.99 mV |
| 29 | 15: 2.9023 / 2.9021 / 2.9021 V, 0.21 mV |
| 30 | 15: 2.9021 / 2.9022 / 2.8913 V, 10.86 mV |

The codes found run from 11 to 18. Every reading lies between 2.8751 V (sample 22 at 125 C) and 2.9123 V (sample 5 at 125 C and sample 19 at -40 C), inside the 2.86 to 2.94 V of the trimmed-trip row, as the run's `trimmed_mismatch` row printed. At 27 C the readings lie between 2.8863 and 2.9023 V, with a mean of 2.8973 V. 22 of the 30 lie within 10 mV of 2.90 V and the other 8 lie 10.6 to 13.7 mV below it, clustered near 2.889 to 2.892 V and near 2.901 to 2.902 V by the ripple crests. The drift over -40 to 125 C runs from 0.08 to 32.07 mV, and 8 of the 30 samples exceed the stretch goal's 15 mV, the largest being samples 2 (32.07 mV) and 5 (31.84 mV). This is the PTAT residual that DR3 foresaw, read through the same 10 mV steps.

**Partial mismatch runs of commits da218a6 and 12bd8d4.** Before the run above no `make mismatch` had completed. The run on commit da218a6 (self-heating off, sense clamp, `cshunt`) finished samples 1 to 17 but 6, and the run on commit 12bd8d4 (without `cshunt`) finished samples 1 to 4 and 7, and both were stopped when the circuit changed under them. They agree within 0.2 mV wherever both finished, and both show the wrong-way swing's stops that the casc filter of commit 0e439dd removed. "stop" marks a run that ended with a solver stop, which the bench counts as a failure of the sample.

| sample | commit da218a6: code, 27 / -40 / 125 C, drift | commit 12bd8d4: code, 27 / -40 / 125 C |
|---|---|---|
| nominal | 15: 2.8919 / 2.8916 / 2.8922 V, 0.66 mV | 15: 2.8919 / 2.8916 / 2.8922 V |
| 1 | 14: 2.8920 / 2.8923 / 2.8922 V, 0.30 mV | 14: 2.8920 / 2.8923 / 2.8922 V |
| 2 | 18: 2.9019 / 2.8970 / 2.8824 V, 19.52 mV | 18: 2.9019 / 2.8971 / 2.8824 V |
| 3 | 15: 2.9009 / 2.9017 / 2.9018 V, 0.91 mV | 15: 2.9009 / 2.9017 / 2.9018 V |
| 4 | 17: 2.8890 / 2.9022 / 2.8813 V, 20.89 mV | 17: 2.8890 / 2.9022 / 2.8814 V |
| 5 | 11: 2.9021 / 2.8914 / 2.9117 V, 20.25 mV | stop in the search |
| 6 | 14: stop at -40 C | stop in the search |
| 7 | 17: 2.9023 / 2.9012 / 2.8924 V, 9.92 mV | 17: 2.9023 / 2.9013 / 2.8923 V |
| 8 | 16: 2.8919 / 2.9016 / 2.8818 V, 19.81 mV | not reached |
| 9 | 14: 2.9023 / 2.9016 / 2.9024 V, 0.73 mV | not reached |
| 10 | 14: 2.8920 / 2.8923 / 2.8918 V, 0.48 mV | not reached |
| 11 | 13: 2.8919 / 2.8920 / 2.9017 V, 9.80 mV | not reached |
| 12 | 18: 2.8856 / 2.9012 / 2.8819 V, 19.32 mV | not reached |
| 13 | 14: 2.8913 / 2.8922 / 2.8910 V, 1.23 mV | not reached |
| 14 | 13: 2.8902 / 2.8922 / 2.9024 V, 12.21 mV | not reached |
| 15 | 16: 2.9020 / 2.9012 / 2.9018 V, 0.81 mV | not reached |
| 16 | 16: 2.9007 / 2.9006 / 2.9023 V, 1.71 mV | not reached |
| 17 | 15: 2.9022 / 2.9023 / 2.9024 V, 0.17 mV | not reached |

Every finished sample lies between 2.881 and 2.912 V, inside the 2.86 to 2.94 V of the trimmed-trip row. The drifts cluster near 0 to 2, 10 and 20 mV, and the stretch row's 15 mV is missed by samples whose three readings land on different ripple cycles.

**Partial mismatch runs on the circuit of commit cdaab34.** These two runs, recorded in commit 4752f98, were made before the sense clamp of commit fb0971e and differ only in the solver setting: gmin 1e-13, or `cshunt=1e-16` under the default solver.

| sample | gmin 1e-13: code, 27 / -40 / 125 C | `cshunt=1e-16`: code, 27 / -40 / 125 C |
|---|---|---|
| nominal | 15: 2.8920 / 2.8918 / 2.8922 V | 15: 2.8919 / 2.8916 / 2.8922 V |
| 1 | 15: stop at -40 C | 14: stop at 27 C |
| 2 | 18: 2.9018 / 2.8979 / 2.8824 V | 18: 2.9018 / 2.8973 / 2.8824 V |
| 3 | 15: 2.9012 / 2.9019 / 2.9019 V | 15: 2.9010 / 2.9018 / 2.9019 V |
| 4 | 17: 2.8895 / 2.9023 / 2.8815 V | 17: 2.8891 / 2.9022 / 2.8814 V |
| 5 | 11: 2.9020 / 2.8760 / 2.9118 V | 11: 2.9020 / 2.8913 / 2.9117 V |
| 6 | 14: 2.8879 / 2.8914 / 2.8850 V | 14: stop at -40 C |
| 7 | 17: 2.9022 / 2.9015 / 2.8923 V | 17: 2.9022 / 2.9013 / 2.8923 V |
| 8 | 16: 2.8920 / 2.8844 / 2.8820 V | not reached |
| 9 | 14: 2.9023 / 2.9015 / 2.9024 V | not reached |
| 10 | 14: 2.8921 / 2.8923 / 2.8919 V | not reached |
| 11 | 13: 2.8920 / 2.8919 / 2.9015 V | not reached |

Every completed sample lies between 2.876 and 2.912 V, inside the 2.86 to 2.94 V of the trimmed-trip row, but samples 2, 4 and 5 drift by 19 to 36 mV over temperature, above the 15 mV of the stretch row. Sample 5 at -40 C reads 2.8760 V under one setting and 2.8913 V under the other, one ripple cycle apart, so a small numerical difference can move a reading by about 10 mV. Sample 1 found code 15 under one setting and 14 under the other, since its rail lay near a code boundary during the search.

### Failures met in the second cut

The figures in this part come from design runs at the corner named. Each note names the commit that made its fix and, where it is known, the commit of its run. A run whose commit is not given was not recorded.

**Unresolved hysteresis driver stopped the solver.** With the starved `hyst_n` driver replaced by a plain inverter, the 0.5 mV/us fall at slow_cold stopped with "timestep too small" at the base at the lockout edge (schematic core). The driver of commit 8cbdb0f is starved again, at four times the timer's current (about 0.4 uA), which completed every corner and still settled the base within the hold. Commit cdaab34 brought it to about 0.1 uA (see Fast hysteresis driver stopped the solver under mismatch).

**Hold too short after a lockout.** With one timer current both ways (about 0.5 us of hold, circuit of commit 8cbdb0f), the 0.5 mV/us fall of the `cycle` bench gave a second lockout edge at tt and at fast_hot: `rst_n` fell at 2.7823 V, rose 0.53 us later and fell again 0.2 us after that (extracted core). The kick of the base falling outlasted the hold. Commit affb4d5 made the timer's pull-down a third of its pull-up, so the hold after a lockout is about 1.5 us, while the hold after a release, which delays a following lockout, stayed near 0.5 us. The same fall then gave one edge at every corner.

**Solver stops with the resistor unit chains.** With R1, R2 and RS as unit chains, the first transient of the `cycle` bench stopped at tt with "timestep too small" at a Q2 unit at 471 us, where the 1 ms power-up passes 0.82 V and nothing in the circuit switches (schematic core). With single resistors of the same lengths the same deck completed, and so did the chain deck with any one of these solver changes: the maximum step doubled to 200 ns, `reltol=2e-4`, `maxord=2`, `rshunt=1e11` or `gmin=1e-13`. `trtol=7` stopped at 121 us instead. The stop looks like a numerical accident at very low current rather than a circuit fault, so the solver setting of every bench was kept. Commit affb4d5 gave the `cycle` bench's first transient a 200 ns maximum step, which its 100 kHz ripple allows, to shorten the bench, and with the extracted core it completed at every corner. Commit 31155af returned that step to 100 ns (see Cycle bench stop at slow_cold).

**Measures lost between plots in the lockout step after a release.** The lockout step after a release first used `let` vectors made in an earlier transient, which a later `tran` hides. In commit 8cbdb0f the deck keeps every number that it carries across a `tran` in a control variable.

**Power-down not counted.** The first edge count ignored every sample below 1.5 V of rail, so a power-down, where `rst_n` follows the collapsing rail, was not counted as a fall. In commit 8cbdb0f a fall is counted when `rst_n` drops below 30 % of 1.5 V while the rail is low.

**Default goal.** The layout make rules were first included ahead of `all`, so a bare `make` built the layout only. In commit 8cbdb0f the include follows `all`.

**Fast hysteresis driver stopped the solver under mismatch.** With the `hyst_n` driver at about 0.4 uA (circuit of commit affb4d5), mismatch sample 4 at tt stopped with "timestep too small" at an HBT unit right after its release in the -40 C trip run of the `trim` bench (`make mismatch`, extracted core), in every rerun. The same run completed with the driver at about 0.1 uA (MPS3 1 um wide, MNS3 0.5 um by 2 um), and also with `maxord=2`. Commit cdaab34 sets the driver to about 0.1 uA. So that the base still settles inside the hold, it starves the timer's pull-up further (MPS2 0.6 um wide), for about 0.8 us of hold after a release, while the pull-down (MNS2 0.5 um by 6 um) keeps about 1.5 us after a lockout.

**Solver stops after a release.** With the `hyst_n` driver at about 0.1 uA (circuit of commit cdaab34), runs failed within the first microsecond after a release, while the hysteresis switch shorts the top segment of the divider and, behind the closed latch, the core's wrong-way swing flips the Schmitt trigger (extracted core). The waveforms of two failing decks show the stop at that flip, with `sense` at 1.75 and 1.83 V and `raw` starting to fall, in one of them 0.29 us after `rst_n` rose. Each setting tried moved the stops without removing them:

- With the default gmin of 1e-12, the 125 C trip run of the `trim` bench at tt (nominal part, code 15, in `make mismatch`) gained no simulated time for 15 minutes from 172.44 us, and the 0.5 mV/us fall and rise of the `cycle` bench at slow_cold stopped with "timestep too small" at `xdut.xdivider.sel[3]`.
- With gmin 1e-13, the -40 C trip run of mismatch sample 1 stopped at `xdut.xdivider.nh`, and the 1 mV/us rise of `slowramp` at slow_cold at `vdd`.
- With `cshunt=1e-16` (0.1 fF from every node to ground), the 27 C run of sample 1 and the -40 C run of sample 6 stopped.
- Rerun alone, the 125 C deck also failed with `maxord=2`, a 50 ns maximum step, `reltol=2e-4` and `itl4=100`.

Five failing decks (the 27 C and -40 C runs of sample 1, the -40 C run of sample 6, the 125 C nominal run, and the `slowramp` deck at slow_cold) were then run together under each candidate setting. With the KLU matrix solver and `cshunt=1e-16` all five completed, and they did again with `cshunt=2e-16` and with gmin 1e-13 added (15 of 15 runs), while KLU alone failed the 27 C run of sample 1 at the same instant as the default solver. The trips of the five decks agreed within 0.2 mV across the three settings, and 0.1 fF is far below the wiring capacitance of any drawn net, so commit 414d21c runs every bench with KLU and `cshunt=1e-16`. That setting only moved the stops again: `make mismatch` on it stopped in the same way in the 27 C run of the nominal part and the -40 C run of sample 2, at `xdut.xdivider.sel[4]` about 0.28 us after the release.

**Sense clamp, and heap corruption under KLU.** After the stops under the setting of commit 414d21c, the flip behind the closed latch was taken for the cause, as a real extra transition of the Schmitt inverter after every release near balance that only the latch keeps from `rst_n`. Commit fb0971e clamps `sense` to the held decision while the latch holds. With that clamp in copies of the failing decks' netlists, the four decks that had stopped under KLU with `cshunt` or under `cshunt` alone (the 27 C runs of the nominal part and of sample 1, the -40 C runs of samples 2 and 6) all completed, with trips at most 0.2 mV from the same decks completed without the clamp under one of those two settings.

In the clean-clone sign-off run of commit fb0971e, two trip runs of the `trim` bench (slow_cold at -40 C and fast_hot at 27 C) ended with ngspice aborting on "corrupted size vs. prev_size", a heap corruption, near the end of the transient under KLU, which these decks had not shown with the default solver. Commit 6703750 therefore returns every bench to the default Sparse solver with `cshunt=1e-16`, the setting of two of the four clamp runs above.

The clamp did not end the stops. With it and that setting, the `trip` bench's mismatch sample 8 at tt stopped 19.36 us into its 20 us power-up, about 1.8 us after the rail passed the trip, at the npn13G2 unit `xdut.xcore.x235` (clean-clone sign-off run of commit 6703750). The `slowramp` deck at slow_cold stopped at 725 us, at the lockout of its 0.1 mV/us fall, at the unit `xdut.xcore.x394` (`make runs` on the circuit of commit fb0971e with the setting of commit 6703750). Since where they landed moved with every change of solver setting or circuit, the stops were read as sharing the step of the base while the hysteresis switch turns on or off. That reading was wrong (see Cause of the solver stops: the dummy ring's thermal nodes), and commit 736cb06 removed the clamp (see Sense clamp removed).

**Review of commits cdaab34 to 9ff8f0c.** Reading the diff from commit cdaab34 (the output stage schematic, the Makefile, the three configurations, the core balance deck, the trim draws test, the pending list, these notes, the design review and the README) found these open points, which commit 9ff8f0c records.

- The solver option string was written in seven places (the two sign-off configurations, the design and crossings configurations, the core balance deck, the VDDC-loss run in the Makefile and the trim draws test), so a change to one can leave another behind. One shared place would serve.
- The clamp's comments said that its minimum devices outpull MP1 and MN1's 0.4 uA. No run measured the clamp's margin on its own, only the trips of the four clamp runs, which did not move. Commit 736cb06 removed the clamp.
- `cshunt=1e-16` was a fix at the solver's depth for a stop whose cause was taken to lie in the circuit (the base step), which is why the stops only moved. It was to stay until the base step was reworked.
- The core balance figures were printed under KLU (see Core balance (DR1)).

**Planted bias fault no longer caught.** The clean-clone CI run of commit 9ff8f0c failed its `faults` check. The planted bug that drew the output stage's bias resistor RB ten times too short raised the supply current at tt from 13.15 to 19.83 uA (`signoff sim signoff/ouray_trip.toml idle --corner tt` on a patched copy), under the row's 20 uA. The tenfold bias adds only about 6.7 uA, and the faster core of F4 (commit 8cbdb0f) had already raised the fault-free current from 8.0 to 13.15 uA, so the planted bug sat 0.2 uA inside the row. Commit 9376995 plants an exponent slip instead, which makes RB a hundred times too short, and the same run on a patched copy read 64.57 uA. The design is unchanged.

**Cause of the solver stops: the dummy ring's thermal nodes.** The run log of the `trip` bench at slow_cold (commit 9376995, `signoff sim signoff/ouray_trip.toml trip --corner slow_cold --samples 0`) prints "The temperature limiting function received NaN" before its stop, and the same line stands in the operating point of every run with the extracted core, passing or not. The schematic gives every npn13G2 `selft=0`, but the extraction cannot carry that parameter, so every unit of the drawn core, the 56 dummies of the ring included, ran with the kit's default self-heating network. A one-device deck shows the source: an npn13G2 with its base at its emitter, as every dummy is, sends NaN into ngspice's temperature limiting at the operating point whatever its collector, while one with 0.3 V across its base and emitter does not.

Copies of the failing decks' netlists confirmed it, and none of them printed the NaN line. With `selft=0` on the 56 dummies only, the slow_cold `trip` deck completed (rising trip 2.9221 V, hysteresis 139.7 mV), and with it on all 216 units it gave the same figures within 0.01 mV. The `trip` bench's mismatch sample 8 at tt (from the clean-clone run of commit 4752f98) completed with `selft=0` on all units (2.9116 V, 126.8 mV).

Since commit da218a6 every sign-off and design configuration simulates the project's netlist of the drawn core (`extracted` in the configurations), Magic's extraction from `signoff extract layout/extract.toml` with `selft=0` added to every npn13G2 as in the schematic (`make layout`). The sign-off run still extracts the GDS itself for LVS and checks that this netlist matches the schematic and holds Magic's capacitance. At about 90 nA a unit warms by under 1 mK, so the setting moves no figure. With it the `trip` bench at slow_cold completed under the sign-off configuration (rising trip 2.9221 V, falling 2.7824 V, hysteresis 139.7 mV). The base step had no part in these stops, so commit da218a6 kept the hysteresis driver, the hold and the sense clamp (commit 736cb06 later removed the clamp).

`cshunt` did not survive the cause being found. With self-heating off and `cshunt=1e-16`, `make mismatch` (commit da218a6) still stopped in the -40 C trip run of sample 6 at 174.3 us, just after its release, at the Q1 unit `xdut.xcore.x235`, and the same deck rerun alone stopped at the same instant three times out of three. Without `cshunt` that deck completed (2.8912 V), and so did the three other decks that had stopped (the slow_cold `trip` deck, 2.9221 V and 139.7 mV; sample 8 of the `trip` bench, 2.9116 V and 126.8 mV; the slow_cold `slowramp` deck, 119.0 mV), each within 0.1 mV of its figures with `cshunt`. A copy of the sample 6 deck with 220 fF on `hyst_n`, which slows the base step about tenfold, also completed with `cshunt`, so the base step still bears on the solver. That change is not made, because it would move the step past the decision hold. Commit 12bd8d4 drops `cshunt` from every configuration and deck, and commit 2a13c45 restores it (see Shunt restored, and what the remaining stops are).

**Sense clamp removed.** Without `cshunt` (commit 12bd8d4), `make mismatch` stopped in the search runs of samples 5 and 6 (at `xdut.xcore.x235` and at `vcore#branch`), and the core deck of the `model` bench stopped at tt 1.15 us after its release step, at `xcore.x235`, a deck that completed with `cshunt`. That deck has no divider, so no base step from the hysteresis switch, and its stop falls where the decision hold ends and the sense clamp lets go of `sense`. In copies of the four decks (the -40 C trip run and the search runs of samples 5 and 6, and the model's core deck) with the clamp's two devices on `sense` removed, all completed, with `cshunt` and without it, eight runs of eight. The -40 C trip of sample 6 read 2.8913 V, within 0.1 mV of the run with the clamp, and the core deck's release delay 0.615 us against 0.628 us. The clamp had been added against stops that the dummies' NaN most likely caused, and its own switching of `sense` kicks `cmp` through MP1 while the core sits near balance. Commit 736cb06 removes it. The latch still holds the decision through the hold, so a flip of the Schmitt inverter behind it never reaches `rst_n`, which the `cycle` bench's edge count checks at every corner.

**Shunt restored, and what the remaining stops are.** With the clamp removed and without `cshunt`, the clean-clone CI run of commit f99c853 stopped in the -40 C trip run of the `trim` bench at tt, 173.6 us in, at `xdut.xdivider.sel[4]`, and the model records' core deck at slow_cold stopped 3.7 us after its lockout step, at `vdd` (`make model-codes`). Rerun alone, each stop repeated. Each deck completed with `cshunt=1e-16` (2.8916 V, and 0.606 us of lockout delay) and with `gmin=1e-11` instead (2.8900 V), while `gmin=1e-11` with `cshunt` stopped the trip deck again at 174.2 us. With `cshunt` and without the clamp every deck that had stopped completed (the two above, the four of Sense clamp removed, the slow_cold `trip` deck and sample 8 of the `trip` bench), so commit 2a13c45 puts `cshunt=1e-16` back in every configuration.

The waveform of the stopped trip deck shows what the remaining stops share. 0.27 us after the release `hyst_n` reaches MSH's threshold, the base rises 16 mV in about 0.1 us, `cmp` swings 190 mV the wrong way, `sense` rises through the Schmitt inverter's threshold, and ngspice stops just as `raw` starts to flip behind the closed latch (`held` and `rst_n` stay high). The flip never reaches `rst_n`, but it is a real transition inside the output stage on every release near balance, and the solver fails on it only under some settings. Commit 935188f named the core's wrong-way swing on a base step as the circuit cause and left the fix open (`solver_stops`): a base step slow or shaped enough that `cmp` stays on the right side of the first stage's threshold. The next note traces the swing, and commit 0e439dd filters it.

**Wrong-way swing traced to the casc tap, and filtered.** The clean-clone CI run of commit 2a13c45, with `cshunt` and without the clamp, stopped in the 27 C trip run of the `trim` bench at tt, 173.5 us in, at the Q1 unit `xdut.xcore.x235`, so the shunt only moved the stops once more. Copies of that deck located the swing. With 0.5 pF or 1 pF added on `base` the base rose four to ten times more slowly, yet `cmp` still fell 0.17 V, to 1.97 V, and the Schmitt inverter flipped behind the latch, because the dip came while `hyst_n` crossed MSH's threshold and before the base had moved. MSH's edge steps `nh`, and with it the `casc` tap as well as the base. The cascodes' sources follow `casc` at once, so MC1 draws the charge for the collectors of Q1's 128 units from `cmp`, while MC2 charges only Q2's 32, and `cmp` dips. With 1 pF added on `casc` (an ideal capacitor in the copy) `cmp` stayed at or above its level at the release for the 3 us that followed (2.149 V), `sense` stayed below 0.75 V, `raw` never flipped and the deck completed, with a rising trip of 2.8912 V against 2.8919 V read before the stop. 3 pF gave 2.8884 V.

Commit 0e439dd puts a 1.02 pF MIM capacitor (CC, 26 um square) in the divider from `casc` to VSS, about 0.33 us behind the tap's 330 kohm. `casc` only biases the cascodes, so a slow tap costs little in the trip, but it slows the lockout from a high rail. On the `lockout` bench at slow_cold the step from 3.6 V takes 1.66 us against 0.93 us without the capacitor, because `casc` stays near the fallen rail for a few tenths of a microsecond and the cascodes lose their headroom (the step from 3.0 V took 1.21 us, the step after a release 0.62 us). With the capacitor, `signoff sim signoff/ouray_trip.toml trim --corner tt --samples 0` gave a trimmed trip of 2.8907 V at code 15 with 1.67 mV of drift and no stop, and at slow_cold the `trip` bench read 2.9213 V rising and 138.9 mV of hysteresis.

**Clean-clone run of commit 0e439dd.** The CI run met every row that gave a value, the untrimmed sigma among them (18.6 mV over 30 samples, where sample 8 had stopped in the clean-clone runs of commits 6703750 and 4752f98), and `ouray_core` passed. The lockout delay rose with the filter to 1.41, 1.66 and 1.18 us at tt, slow_cold and fast_hot, within the 2 us row. Three runs still stopped with "timestep too small": the `cycle` bench at slow_cold 1.9 us after the rail came back from its dip to 2.6 V (a release, at the Q1 unit `xdut.xcore.x235`), the `system` bench at tt 5 ns after `test_en` fell at 235 us (at `vdd`), and the planted base-load fault's transistor ramp at slow_cold, so that fault erred instead of failing. Rerun alone, the cycle deck stopped at the same instant, and it ran past it with `gmin=1e-11` added or without `cshunt`. The system deck ran past its stop with `gmin=1e-11`. No setting carried every deck, so the setting stayed and commit f2143df listed the stops under their rows and as `solver_stops`. The `system` stop went with commits 274a6c2 and a627277, the `cycle` stop with commit 31155af, and the base-load fault's stop did not recur (commit 2b3f1fb), as the notes below give.

**Review of commits 9376995 to 5be34fd.** Reading the diff from commit 9376995 for `xschem/divider.sch`, `xschem/output_stage.sch`, `layout/layout.mk`, `layout/extract.toml` and the measures of `benches/model.py`, `benches/engine.py`, `benches/runs/model_codes.py` and `benches/runs/model_search.py` found these points, which commit 5be34fd records. The rest of the helpers' new scripts were run, not read line by line.

- The `casc` capacitor's comment (about 1 pF, about 0.3 us) matches its size (1.018 pF measured in an AC deck) and the tap's 330 kohm.
- Every transient measure in the model bench is preset to -1 and checked before use, each meas of the records has its own name, and the engine bench voids a search on any "failed!" line, so none keeps an old value silently.
- The engine bench reads the code and flags once after `done`, which judges the result and not the path. A glitch on `scode` during the search would pass it, and only the `system` and `cycle` benches count `rst_n` edges.
- The solver option string was in eight places (the plot configuration added one), `straps` was written twice in different forms (two resistors a bit in the trim bench, one in the model bench), and the model records repeat the engine bench's harness lines. One shared place would serve each.
- `cshunt=1e-16` and `selft=0` on the extracted core are fixes at the simulator's depth. The second is a modelling choice written beside the netlist rule. The first stayed only because no setting had carried every deck, and the remaining stops' circuit cause was not found.
- The datasheet's plots and its slow-ramp and code-sweep rows came from circuits before the casc filter of commit 0e439dd, which it stated. Commit 0b3935c redrew the plots.

**Tester straps as smooth conductances (`system` bench stop).** The `system` bench's stop 5 ns after `test_en` fell lay where its tester stand-in closed the trim straps: five pairs of ideal ngspice switches (1 kohm on, 1 Gohm off, threshold 0.5 V with 0.1 V of hysteresis) flipping within a step as the 2 ns bridge edges crossed their threshold, a bench artefact rather than a part of the macro. Commit 274a6c2 makes each strap a behavioural conductance that follows its bridge output smoothly, 1 nS open to 1 mS closed. With that change alone, at the sign-off setting and with the extracted core, `signoff sim signoff/ouray_trip.toml system --corner tt --samples 0 -j 1` completed with 0 errors (code 15 found and burned, trimmed rising trip 2.8911 V on the final rise), and its log holds no "time reversal" from the engine's shim. That deck still judged `rst_n` only by its level at fixed times (see Review of commits 5be34fd to 8127434).

**Cycle bench stop at slow_cold.** The stop of the `cycle` bench at slow_cold (82.91 us, at the Q1 unit `xdut.xcore.x235`) repeated in a design run of commit 5be34fd. The saved nodes show nothing abrupt there. The release came at 82.23 us with the rail at 3.0 V, `hyst_n` was falling through 1.2 V at the starved driver's pace, the base was rising 30 mV over 0.7 us, and that unit sat at 0.68 V of base-emitter voltage with its collector 0.23 V above its base, far from saturation. Four changes were tried on copies of the deck:

- `gmin=1e-11` completed the whole deck (0 level errors, 2.06 us of release).
- `reltol=2e-4` written after `reltol=1e-4` on the same option line stopped at the same instant (whether ngspice took the second value was not checked).
- `reltol=2e-4` in place of `reltol=1e-4` carried the first transient past the stop (deck cut at 85 us).
- A maximum step of 100 ns in the first transient also carried it past the stop (deck cut at 85 us).

Commit 31155af steps the first transient at most 100 ns again, a setting of this bench alone, which leaves the solver setting of every bench unchanged. With it, `signoff sim signoff/ouray_trip.toml cycle --corner C --samples 0 -j 1` completed at tt, slow_cold and fast_hot (extracted core): 0 errors, the expected `rst_n` edges in each of the four waveforms, and a longest release of 0.99, 2.05 and 0.76 us. The 200 ns step had been set by commit affb4d5 to shorten the bench (see Solver stops with the resistor unit chains).

**Heap overflow under `maxord=1` with the engine's bridges.** With the VDDC gate of commit 31155af in the level shifters, the `system` deck crashed ngspice with signal 11 at its first transient step, in each of three runs with other first and maximum steps and in one with `method=trap`. Under valgrind the same deck on the circuit of commit 274a6c2, which had completed, showed the cause: four writes of 8 bytes just past the end of a state vector at the first step. A deck of one `adc_bridge` and a source (`tests/cases/ngspice_bridge_maxord1.sp`) shows an invalid write past a block of 8 bytes under `gear maxord=1` and none under `maxord=2`, and the `cycle` deck, which has no XSPICE model, showed none. So ngspice 45 overruns the heap for each bridge under `maxord=1`, and whether that crashes depends on what lies beyond the block. The engine bench's crash under `maxord=1` (pending item `cosim_maxord_crash`) was most likely the same fault, though that deck was not run under valgrind.

Commit a627277 makes the `system` deck set `maxord=2` for itself, as the engine bench does. With a 100 ns maximum step it then stopped with "timestep too small" at 241.3 us, in the power-down (Q1 unit `xdut.xcore.x235`), and with `gmin=1e-11` added at 617.2 us. With `reltol=2e-4` or a 50 ns maximum step it completed with 0 errors, code 15 and a trimmed trip of 2.8912 V (copies of the deck, extracted core, tt), and the deck keeps the project's `reltol` and steps at most 50 ns. The `trim` bench's search deck shows the same invalid writes under valgrind and ran under `maxord=1` until commit 242d834. Its nominal part at tt gave code 15 and 2.8911, 2.8907 and 2.8924 V at 27, -40 and 125 C both before and after the VDDC gate (`signoff sim signoff/ouray_trip.toml trim --corner tt --samples 0 -j 1` on commit 31155af, and the nominal part of `make mismatch` on commit 5be34fd).

**Base-load fault at slow_cold.** On commit 31155af with the planted base-load typo applied to a copy, `signoff sim signoff/ouray_trip.toml model --corner slow_cold --samples 0 -j 1` completed and missed the `model_trip` row as the fault intends: the model read 2.9162 V and the transistors 2.9442 V, -28.01 mV against the 10 mV row. Its stop in the clean-clone run of commit 0e439dd did not repeat there, so commit 2b3f1fb removed the pending row for the fault and the `solver_stops` item and left the decision to the clean-clone run.

**Clean-clone run of commit 2b3f1fb.** `bash .ci/run` (started 2026-12-26 01:21, about 85 minutes, partly beside the end of `make mismatch` and `make plots`) ended with `SIGNOFF PASS` for both configurations: the macro's 16 rows met at every corner that they name with no solver stop, its three planted faults caught (the base-load fault among them), the core's DRC, LVS and `core` bench clean, and the 146 tests passed. Wherever the run of commit 0e439dd gave a figure, this run matches it to the last printed digit, except the fast_hot drift (19.71 against 19.70 mV). It adds the `system` bench at tt, 0 errors (code 15, trimmed trip 2.8912 V), and the `cycle` bench at slow_cold, 0 errors and a longest release of 2.05 us. The trimmed drift at fast_hot is the stretch row's only miss.

**Review of commits 5be34fd to 8127434: `system` bench judged by levels and by silent measures.** Reading the diff from commit 5be34fd found two faults in the `system` bench. It judged `rst_n` by its level at four chosen times, so an extra pulse between them would pass, and it read each level with `meas ... find at=`, which fails and keeps the variable's old value if the transient ends early, so a short run could pass its level checks on stale values. In commit 8127434 the deck writes `rst_n` and the rail, checks first that the transient reached its end, and announces the edges that it expects (four rises and three falls: the release at power-up on the strapped code 0, the fall when the search raises `force`, the release when it ends, then the power cycle and the slow fall and rise). `benches/edges.py`, as in the `cycle` bench, adds every missing or extra edge to its errors. The five straps are one subcircuit, written once. `signoff sim signoff/ouray_trip.toml system --corner tt --samples 0 -j 1` on the working tree after commit 977d4b6 (extracted core) gave 0 level errors, 4 rises and 3 falls as expected, code 15 and a trimmed trip of 2.8912 V, as in the clean-clone run of commit 2b3f1fb, and the run with the five straps written out gave the same figures. The clean-clone run of commit 8127434 is the first to cover this change.

**Clean-clone run of commit 8127434.** `bash .ci/run` (started 2026-12-26 04:34 UTC, ended 05:50, partly beside design runs of one to four ngspice processes) ended with `SIGNOFF PASS` for both configurations and `CI_EXIT=0`: the macro's 16 rows met at every corner that they name with no solver stop (`spec` 3909 s), its three planted faults caught (505 s), the core's DRC, LVS and `core` bench clean, and the 146 tests passed. Every figure equals that of the run of commit 2b3f1fb to the last printed digit. The `system` bench counted 4 rises and 3 falls of `rst_n`, as it expects, and 0 errors, with code 15 and a trimmed trip of 2.8912 V.

**Trim bench under `maxord=2`, its trips in turn.** Every deck of the `trim` bench holds the engine's XSPICE bridges, the trip decks too, since the bench shares one netlist for the mismatch draws. They ran under the project's `maxord=1`, where ngspice 45 writes past a state vector for every bridge (`tests/cases/ngspice_bridge_maxord1.sp`). Since commit 242d834 they set `maxord=2` themselves, as the engine and `system` benches do, and an option places no instance, so the draw order of F2 holds. The three trip temperatures run one after the other, so that the bench holds one core like every other bench of the sign-off run (before that commit, `make mismatch JOBS=4` started up to twelve ngspice processes). A "time reversal" from Icarus's shim voids the search, as it voids an engine bench search, and the `system` bench's edge count fails on one in its log. `signoff sim signoff/ouray_trip.toml trim --corner C --samples 0 -j 1` then gave code 15 and 2.8911, 2.8907 and 2.8924 V at 27, -40 and 125 C at tt, code 14 and 2.8994, 2.9023 and 2.9104 V at slow_cold, and code 17 and 2.9016, 2.9120 and 2.8922 V at fast_hot, each within 0.1 mV of the clean-clone run of commit 8127434, with no stop and no time reversal. At tt the search took 2.3 minutes and each trip deck about 1.2 minutes, against about 12 and 4 minutes under `maxord=1` in a design run whose commit was not recorded, which ran beside other work.

**Engine path lowered by ngspice.** A design run in a copy of the project under `/tmp/w/attA` failed its search with "Unable to open input file". ngspice lowers the case of a model's `sim_args`, so the harness's absolute path to the compiled engine named `/tmp/w/atta`. The engine bench already linked the engine into its run folder, and since commit 242d834 the `trim` bench and `make block` do the same, so a project path with capitals works. The sign-off tool links the engine for the `system` deck itself.

**CI time.** The clean-clone run of commit 8127434 took 76 minutes, 65 of them in the `spec` check and 8 in the planted faults. The sign-off tool starts the benches roughly in the order of the rows that read them. The 31 `trip` runs, the `trim` bench and then `lockout` (19 minutes a corner), `ramp`, `idle`, `system` and `model` all finished by 05:26, while the `cycle` bench, which the `function` and `startup` rows read, started at 05:11 and ran 29 minutes a corner, alone at the end. It simulates the whole macro with the extracted core for 1.31 ms with 100 ns steps, a 10 ms power-up with 1 us steps, and 670 us and 370 us of slow ramps with 100 ns steps. Under `maxord=2`, which made the `trim` bench three to five times faster, a copy of its tt deck from a design run whose commit was not recorded stopped with "timestep too small" 61.6 us in, at the Q1 unit `xdut.xcore.x235` as the dip to 2.6 V began, so that setting was not taken. The 200 ns step of commit affb4d5 stopped at slow_cold (see Cycle bench stop at slow_cold). The 30-minute aim is listed as `ci_time`.

**Clean-clone run of commit 537c303.** `bash .ci/run` (started 2026-12-26 06:16 UTC, ended 07:27, partly beside design runs of one to four ngspice processes) ended with `SIGNOFF PASS` for both configurations and `CI_EXIT=0`: 16 of 16 rows met with no solver stop (`spec` 3584 s), 3 of 3 planted faults caught (522 s), the core clean, and 149 tests passed. With the `trim` bench under `maxord=2` it read the codes of the run of commit 8127434 and 2.8907, 2.9104 and 2.9120 V, with drifts of 1.69, 11.01 and 19.76 mV, at tt, slow_cold and fast_hot. Every other figure equals the run of commit 8127434. The `system` bench counted 4 rises and 3 falls, and the `cycle` bench the expected edges in each of its four waveforms at every corner. The `cycle` bench started about 30 minutes into the `spec` check and ended it, so the run took 71 minutes.

**Two drift measures that failed.** Before the attempts of Trimmed drift, two quicker measures of the drift were tried and dropped (design runs, not kept). A DC sweep of the core and the divider alone, with the core's output unloaded and its decision read where it crossed half the rail, read 16.8 mV of drift at tt against 1.67 mV on the `trim` bench, and 60 mV at ff, most likely because with nothing on `cmp` the crossing of half the rail is not the output stage's decision, which was not checked further. A DC sweep of the whole macro through its rising trip stopped with "timestep too small" at tt and 27 C, at the release, where the hysteresis snaps the base and DC continuation has no path. The attempts were therefore measured with the `trim` bench, which takes a few minutes a corner under `maxord=2`.

**One pattern for a void co-simulation.** The time-reversal check of commit 242d834 was written three times, in the engine bench's failure pattern, in a pattern of the `trim` bench's own and in the edge count. Commit 46f9f40 writes the words once in `benches/simulate.py`, and the engine bench builds its failure pattern from them (unchanged), the `trim` bench judges its search with that pattern, and the edge count reads them too. Since commit 46f9f40 the `trim` search also fails on a line that starts with "error" in any case or holds "failed!". None of the six clean search logs of the design runs at tt, slow_cold and fast_hot, whose commits were not recorded, holds either.

## Drawn leaves and short runs

From commit b9d948e the other five leaves are drawn and the sign-off runs are cut into short decks. Figures in this section come from design runs with every leaf as its extracted layout, unless a line says schematic, made with `signoff sim CONFIG BENCH --corner C --samples 0` on the commit named.

### Drawn leaves

Each leaf has its own Magic script in `layout/`, which sources `layout/draw.tcl` (the core script's drawing procedures, moved out in commit b9d948e with the core's GDS unchanged, checked by KLayout's layout comparison) and, for the MOS leaves, `layout/islands.tcl`. Each has its own configuration of kind analog with one row, and its corners come from `signoff/include/corners.toml`. The figures below come from `signoff run signoff/CELL.toml` on the commits named (the output stage's from the clean-clone run of commit e0b72d2, after commits da97ac7, 994d53f and c5b09f0 changed it), which ended with `SIGNOFF PASS` (DRC clean, LVS matched, the extraction simulated at every corner); the divider's figures come from the clean-clone run of commit b1fe17a, which drew the half string (see Divider settling). On commit 65f7c10 the full string read 1.559, 1.776 and 1.373 us and missed its row.

| leaf | size | commit | own row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| `divider` | 486.0 x 81.4 um | b1fe17a | `divider_settling`, at most 0.6 us | 0.451 us | 0.490 us | 0.428 us |
| `supply_detector` | 72.7 x 126.8 um | a48d5b6 | `detector_release`, 1.5 to 2.55 V | 2.1428 V | 2.2755 V | 1.9807 V |
| `level_up` | 105.1 x 29.8 um | 8d60cd2 | `level_up_edge` at 2.4 / 3.6 V, at most 1 us | 8.16 / 7.79 ns | 9.86 / 10.66 ns | 8.46 / 7.25 ns |
| `level_down` | 45.1 x 19.8 um | 8d60cd2 | `level_down_edge` at 2.4 / 3.6 V, at most 1 us | 3.07 / 3.39 ns | 5.78 / 6.40 ns | 2.26 / 2.54 ns |
| `output_stage` | 460.1 x 33.5 um | e0b72d2 | `output_delay`, at most 0.6 us | 19.80 ns | 25.78 ns | 13.73 ns |

The divider's string units lie in one row with RBOT's units interleaved with the upper string's, and its ten stubs (the switch compensations, RHALF and the remainders of RH, RTOP, RMID and RBOT) sit at the row's centre under the switches' n-well. `layout/centroids.py` reads the GDS and put both groups at (266.500, 11.665) um, 0 um apart, against a bound of one 2 um pitch, with the 252 units of 23.33 um of commit 65f7c10, and at (140.500, 11.575) um, 0 um apart, with the 126 units of 23.15 um of the half string of commit b1fe17a. The code sweep of DR9 on the drawn divider (`signoff sim benches/runs/design.toml codesweep --corner tt --samples 0 -j 1` on commit bcd53d0, every leaf extracted) gave steps of 11.93 to 12.23 mV, under the 14 mV bound, and on the half string of commit b1fe17a (same command, every leaf extracted) 11.77 to 12.40 mV.

Failures met while drawing, each fixed in the commit that drew the leaf:

- Supply detector: NW.e1 on the n-well's tie ring, because the well enclosed the thick-oxide n+ by 0.6 um against 0.62 um. The margin is 1.0 um.
- Supply detector: Rppd.a, Rppd.c, Rppd.e and Sal.e at R1's heads, because Magic grows the silicide block 0.2 um around each rppd shape and the block of the neighbouring bend reached the head's contact. The end legs run 0.8 um past the bends (R1 0.02 % longer).
- Supply detector deck: at fast_hot the release read 0.12 V, because leakage held `valid` above half of a tiny rail. The deck takes the last rising crossing on the ramp.
- Level shifters: M1.b notches and LVS opens, because source and drain stubs began at the diffusion edge, 0.02 um short of the contact strip's metal. The stubs begin 0.2 um inside.
- Level shifters and divider: Magic moved port labels that sat over ties and vias onto contact layers. Labels sit on bare metal.
- Divider: TopVia1 was left out of the GDS with only a feedback entry ("no room for contacts"), because its area was under 0.62 um. The area is larger, and since commit 35cdf9d every script prints Magic's feedback entries through `write_cell` and the make rule refuses any.
- Output stage: "CIF error, parent and child disagree" on the thick-oxide layer, because CT was a subcell over thick-oxide devices. CT is flattened into the cell.
- Output stage deck: a settled `rst_n` of -3e-11 V failed a check meant for a failed measure. The measure is preset high and only its upper bound is checked.

### Planted bias fault moved into the layout

With the output stage drawn, the macro's rows simulate its extraction, so the planted bug that wrote RB a hundred times too short in the schematic no longer reached them: in a clone with that patch applied, `signoff sim signoff/ouray_trip.toml idle --corner tt --samples 0` read 13.15 uA, the fault-free figure. The planted bug now slips the exponent of the snakes' leg length in `layout/output_stage.tcl` (3.70 instead of 370.0 um, `tests/faults/resistor_leg_slip.patch`), which draws RB and RPD a hundred times too short; the same run on a clone with it read 140.1 uA against the 20 uA row. The layout fault of the core (`core_layout_open.patch`) was refreshed to the core script's line numbers after commit b9d948e moved its drawing procedures out.

### Power-up stop at 0.78 V

A 10 ms power-up to 3.3 V at tt with a 5 us step limit stopped the solver 2.37 ms in, with the rail at 0.78 V, at the Q1 unit `xdut.xcore.x235` (design runs of the `powerup` deck on the circuit of commit b9d948e, every leaf but the core as its schematic, with VDDC at 1.2 V or with `uic`; with VDDC at 0 V it completed). The saved nodes showed nothing moving in the core (base 0.27 V, `cmp` 0.15 V). In the output stage `sense` had risen from 0.07 to 0.53 V over 40 us as MP1 turned on against a subthreshold MN1, and `raw` was falling from 0.77 V: the Schmitt inverter was flipping slowly in subthreshold, and the 5 us step had carried the solver into it. Commit d38dd66 adds MPU (0.5u/0.45u), which holds `sense` at the rail while `valid` is low, so the Schmitt inverter rests in its lockout state through a power-up and only moves once `valid` has released the output stage. With it both stopping decks completed, with one rise and no fall of `rst_n` in `benches/edges.py`'s count and the release at 2.8972 V. The case stays as the `powerup` bench (`function_power_up_10ms`, every corner).

### Dead core and the default sink

`benches/runs/cmp_currents.sp` (`signoff sim benches/runs/design.toml cmpcurrents --corner C --samples 0`) holds `cmp` 0.9 V below the rail, where the first stage decides, and reads three currents: the core's pull-down with the divider at code 16 in lockout at the rail where `valid` releases, the current that a dead core (base at ground) lets into `cmp` at the corner's rail, and the output stage's default sink. On the circuit of commit b9d948e (sink of five 0.5u/20u devices, extracted core, the other leaves as schematics), and for the last column on commit d38dd66 with every leaf extracted:

| corner | `valid` release | core pull-down there | sink, 0.5u/20u devices | sink, 0.5u/2u devices |
|---|---|---|---|---|
| tt | 2.132 V | 724 nA | 2.18 nA | 28.3 nA |
| slow_cold | 2.262 V | 503 nA | 1.35 nA | 23.9 nA |
| fast_hot | 1.968 V | 1057 nA | 3.41 nA | 34.8 nA |

At fast_hot a dead core draws 9.5 nA out of `cmp`, not into it: with the schematic core in a probed copy, Q1's collectors leak 12.7 nA through MC1 while the mirror's MP1 passes 3.25 nA of Q2's collector leakage into `cmp` and MCL 3 pA. A dead core therefore pulls towards lockout, because Q1 has four times Q2's units. MP1's 3.25 nA is the largest current into `cmp`, and commit d38dd66 sizes the sink ten times over it: five 0.5u/2u devices in series, 34.8 nA at fast_hot. The record's row `dead_core_pull` reads the dead core's net current out of `cmp`: 0.97, 0.79 and 9.46 nA at tt, slow_cold and fast_hot. The output stage's block deck (`make block BLOCK=output_stage`, whose dead-core case leaks 5 nA into `cmp`) then passed every case with 0 errors, so `output_stage_dead_core` is no longer listed. The sink moves the untrimmed trips up, which the trim takes out: on the `trip` deck of commit b9d948e at tt, with every leaf but the core as its schematic, the rising trip read 2.9223 V against 2.8980 V and the falling trip 2.7824 V against 2.7730 V, so the hysteresis read 139.9 mV against 125.0 mV (limit 90 to 150 mV). The readings fall on ripple crests, 10 mV apart.

That block deck had not run since commit cdaab34 added CT, because it loaded no capacitor library ("unknown subckt cap_cmim"), and `make block` still exited 0 through `tee`. The deck loads `cornerCAP.lib`, and `make block` fails with ngspice.

### One solver setting

The solver options stood in seven or eight places. They now stand once in `spice/options.spice`, which every configuration includes through `[spice] include` and every other deck, the Makefile's VDDC-loss run and the tests include by path. The `trim`, `system` and `engine` benches and the model search still raise `maxord` to 2 themselves, with the reason beside it.

### Divider settling

`divider_settling` read 1.40, 1.61 and 1.24 us at tt, slow_cold and fast_hot on the schematic divider (`signoff sim signoff/divider.toml divider --corner C -j 1 --schematic`, whose deck loads the extracted core). Without CC it still read 0.69 us at tt, because the kit's rppd model lumps each segment's substrate capacitance at its ends, so the string's own capacitance sits on `base` and `casc`. Three attempts were run on copies of the schematic on the circuit of commit 65f7c10 (patches kept outside the repository):

| attempt | change | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 | CC at 14 um square (0.30 pF) behind a 1000 um rppd (about 259 kohm) from the string's tap | 0.865 us | 0.940 us | 0.814 us |
| 2 | every segment at half its length, CC as it is (`casc` twice as fast) | 0.624 us | 0.716 us | 0.549 us |
| 2b | as 2 with CC at 36.8 um square | 1.068 us | 1.251 us | 0.914 us |
| 3 | half string and CC at 14 um square behind a 2000 um rppd (about 517 kohm) | 0.383 us | 0.419 us | 0.360 us |

Attempt 3 keeps `casc`'s time constant (0.36, 0.41 and 0.31 us) and meets the row on the schematic. With it and every block as its schematic (`signoff sim signoff/ouray_trip.toml BENCH --corner C --samples 0 -j 1 --schematic`) the lockout delay read 0.78 us at tt, the supply current 15.54 uA against 13.15 uA, and the `trip` bench at tt 2.9023 V rising with 129.9 mV of hysteresis, with `cmp` never below its level at the release for 3 us after it. At slow_cold the steps from 3.0 and 3.6 V took 0.66 and 0.91 us against 1.07 and 1.50 us, but the step after the release stopped with "timestep too small" at `xdut.xdivider.sel[3]`, twice at the same instant, and read 0.51 us only in a cut copy of the deck. The divider keeps its sizes and the row stays listed, until attempt 3 is drawn, extracted and carried through a whole sign-off run without that stop.

**Attempt 3 drawn (commit b1fe17a).** Commit b1fe17a takes attempt 3's schematic and draws it. Failures met while drawing, each caught by the script's own checks:

- With the string's 23.33 um unit the half string left 62 units a side, and the interleave's balancing RBOT unit fell on a place that RBOT already held ("no free unit at distance -55"). A 23.15 um unit gives 63 units a side, 83 upper and 43 RBOT units, and the balance of the full string.
- The segments' unit counts changed parity, so the walk entered RT4's stub from below ("stub RT4 is entered from below") and left `ncasc` in the bottom channel. RH's and RTOP's stubs now raise their lower heads and RT1's drops it.
- RCASC would have counted as the upper string in the centroid check, which takes the commonest body as the unit. It is a meander of 100 units of 20 um beside the row's right end, with one dummy, and `make rules` names the string's 23.15 um unit. CC (14 um square) sits above the meander's far end.

`signoff run signoff/divider.toml` on the working tree of commit b1fe17a ended DRC clean and LVS matched, with `divider_settling` at 0.451, 0.490 and 0.428 us at tt, slow_cold and fast_hot (extracted, 486.0 x 81.4 um), and `layout/centroids.py` put both groups at (140.500, 11.575) um, 0 um apart. Before drawing, the `lockout` bench with the schematic divider and every other leaf extracted (a scratch configuration without the divider's layout key, `signoff sim ... lockout --corner C --samples 0 -j 1`) completed at every corner with 0.925, 1.073 and 0.797 us, so the stop at `sel[3]` recorded above did not recur once the Schmitt inverters' feedback pairs were gone. Design runs of the macro on commit b1fe17a (every leaf extracted, `signoff sim signoff/ouray_trip.toml BENCH --corner C --samples 0 -j 1`, seven at once) gave:

| bench | corner | commit b1fe17a | clean-clone run of commit e0b72d2 |
|---|---|---|---|
| `lockout`, `lockout_delay` | slow_cold | 1.148 us | 1.78 us |
| `cycle`, errors and longest release | slow_cold | 0, 1.44 us | 0 |
| `idle`, `supply_current` | tt | 15.51 uA | 13.15 uA |
| `trip`, rising trip and hysteresis | tt | 2.9220 V, 139.6 mV | |
| `system`, code and trimmed trip | tt | 15, 2.9025 V, 0 errors | 14, 2.8924 V |
| `trim`, code and trips at 27, -40 and 125 C | tt | 15; 2.8998, 2.9121 and 2.9014 V (drift 12.37 mV) | 14 (drift 3.7 mV) |

The string draws about 2 uA more, and the lockout is faster, since `base` now follows the rail within half a microsecond. At tt the trimmed drift rose from 3.7 to 12.37 mV, still under the stretch row's 15 mV: the -40 C reading lies one ripple crest above the other two (see Trimmed drift).

### Short runs

The `ci_time` item asks for no run above 5 minutes a corner and a whole run under 200 CPU minutes. On this circuit the cost of a run is set by its decisions. In the `lockout` deck at tt (every leaf extracted, backward Euler) 1354 of the deck's points fall within 0.1 us of one lockout, at steps of 2 to 30 ps, while the Schmitt inverter, the decision latch and the `rst_n` buffer into 1 pF switch, and a point costs about 20 ms. Each release or lockout therefore costs about a minute, and the quiet ramps between them little. The benches were cut to fewer decisions and shorter ramps (commit 48de461):

- `trip`: the ramps span 2.88 to 2.68 V and 2.80 to 3.02 V (520 us) in place of 2.9 to 2.6 V and 2.6 to 3.1 V (920 us), each starting on a whole ripple period so that the ripple's phase at a given rail is unchanged, with a 200 ns step limit.
- `lockout`: two transients in place of four. The step after a release is set off by `rst_n` itself through a behavioural integrator in the deck, so the release no longer has to be found in a run of its own, and the steps from the corner's rail and from 3.6 V share one transient.
- `cycle`: the 10 us power-up, the dip to 1.0 V, the recovery and the power-down (110 us, 100 ns steps), then the 1 ms power-up without ripple at a 2 us step and the core supply raised with `force` high. The dip to 2.6 V, the 10 ms power-up, the 0.5 mV/us fall and rise and the 1 MHz ripple are the benches `brownout`, `powerup`, `fallrise` and `ripple`, with rows of the project's own at every corner.

Three attempts at a faster solver setting were made first (design runs, every leaf extracted unless a line says otherwise):

1. `maxord=2` for every bench (commit d38dd66's circuit, every leaf but the core as its schematic, `signoff sim signoff/ouray_trip.toml ... --samples 0 -j 7`): 9 of 21 runs stopped with "timestep too small" (`trip` at tt, `lockout` at tt and fast_hot, `cycle` at every corner, `powerup` at fast_hot and the `model` bench's core deck at tt), each at a release or a lockout, while a `trip` run took 88 s against 192 s.
2. Other settings on copies of the decks that stopped under `maxord=2`: gmin 1e-13, chgtol 1e-13, abstol 1e-11, the trapezoidal method, and, as a diagnostic only, the kit's HBT card with its quasi-saturation resistance RCI at 0. Each carried some decks past their stops and stopped others: the trapezoidal method and the card without RCI stopped the `cycle` deck at tt 61.5 us in, as the dip to 2.6 V began, and the old `lockout` deck at tt 91.4 us in, at the lockout after the step from 3.6 V; abstol 1e-11 stopped the `lockout` deck at tt and fast_hot about 29.5 us in and the `powerup` deck at fast_hot at 5.46 ms; gmin 1e-13 stopped the `lockout` deck at fast_hot 41.2 us in and the `cycle` deck at every corner; chgtol 1e-13 stopped the `fallrise`, `lockout` and `cycle` decks. "Trouble" names a Q1 unit (`xdut.xcore.x235`) in most, and each stop falls where the output stage's Schmitt inverter starts to flip.
3. Backward Euler with reltol 2e-4 and trtol 3, which ran the `lockout` deck at tt in 226 s against about 9 minutes with reltol 1e-4 and trtol 1, and moved its three delays by 8 to 12 ns: in `signoff run ... --only spec` 9 of the first 19 `trip` mismatch samples that finished had stopped, 8 of them between 138 and 182 us, at the lockout on the falling ramp. With the Schmitt inverter's feedback pair (MP4, MN4) removed from a copy of the output stage, the five of those samples that were rerun completed, but in a whole run with that copy 2 of the first 12 samples that finished still stopped, and under `maxord=2` 13 runs stopped, 8 of them `trip` samples. The feedback pair is not the whole cause, and the output stage keeps it.

The present setting (backward Euler, reltol 1e-4, trtol 1) is therefore kept. With every leaf extracted it met every row at every corner with no stop in a design run of the cut benches (`signoff sim signoff/ouray_trip.toml ... --samples 0 -j 8` on commit 48de461's benches), and the times of the clean-clone run are in the README's bench table.

### Stops at the Schmitt inverters

The clean-clone run of commit 2d2a089, stopped before its end (every leaf extracted, the cut benches, backward Euler) stopped with "timestep too small" in two `trip` mismatch samples at tt: sample 8 at 425.8 us, 0.2 us after its release, and sample 19 at 159.5 us, at its lockout. In both the saved nodes show `sense` rising through the first Schmitt inverter's threshold (to 1.75 and 1.68 V) while `schmitt_n` falls and `raw` has not yet moved: in sample 8 the core's wrong-way swing after the release (`cmp` 72 mV down) behind the closed latch, in sample 19 the decision itself. The stops of the faster settings above fall at the same onset. With the inverter's feedback pair (MP4, MN4) removed from copies of the two decks' netlists, both completed (rising trips of 2.9523 and 2.9090 V), and so did the same decks with a 100 ns step in place of 200 ns. The pair only gave the first stage about 25 mV of hysteresis on `cmp` (block deck of commit d38dd66), while the decision latch, its hold and the divider's 120 mV of hysteresis already keep a slow or rippled crossing to one edge, so commit da97ac7 removes it: the first stage drives a plain stacked inverter. The clean-clone run of commit 65ff49d, with that pair gone, then stopped the `system` bench at tt 11.1 us in, 0.8 us after the release on the strapped code 0 (the bench runs under `maxord=2` for its XSPICE bridges), as `late_n` rose through 1.77 V and the timer's Schmitt inverter (MP13 to MN15) began to flip; one stop under reltol 2e-4 and trtol 3 had fallen at the same threshold. A copy of that deck's netlist without the timer's feedback pair (MP15, MN15) completed with 0 level errors, code 14 and a trimmed trip of 2.8924 V, so commit 994d53f removes that pair as well: the slow ramp of `late_n` drives a plain stacked inverter, whose single edge the AOI and the enable gates take. The hold times moved with that inverter's threshold. Read from `rst_n` crossing half the rail to the latch's `open` rising again, on a scratch copy of `benches/output_stage.sp` (`signoff sim` at the three corners), the hold after a release fell from 0.62, 0.70 and 0.54 us at tt, slow_cold and fast_hot with the timer's Schmitt inverter to 0.41, 0.45 and 0.36 us without it (schematic output stage), which leaves less margin over the core's wrong-way swing, still developing in sample 8 0.2 us after its release. Commit c5b09f0 narrows the timer's starved pull-up MPS2 from 0.6 to 0.4 um, which gives 0.53, 0.57 and 0.48 us on the schematic and 0.63, 0.67 and 0.58 us extracted; the hold after a lockout reads 1.86, 2.70 and 1.30 us on the schematic and 2.22, 3.19 and 1.57 us extracted, against 2.09, 3.06 and 1.46 us with the Schmitt inverter (schematic). Without MP15 and MN15 the output stage's rows came out shorter, so RB's snake sat 1.5 um above RPD's and the EXTBlock that `fix_gds.py` adds around both left a notch under 0.31 um (EXTB.b); RB now keeps 2.5 um from RPD. With both pairs removed the output stage's block deck (`make block BLOCK=output_stage`) passed every case with 0 errors and read 14.6 mV of hysteresis on `cmp` from the latch path, and the drawn output stage passed DRC, LVS and its row again. Its script also gave a rail net with one pin on the wrong side no spine, which left MP15's VSS and MN15's VDD open once MP4 and MN4 were gone (LVS caught it), so rail nets now always get one.

### Clean-clone runs of commits 65ff49d and e0b72d2

`bash .ci/run` on a clean clone of commit 65ff49d (48 minutes, 286 CPU minutes) met every row but `function_tt`, whose `system` bench stopped at the timer's Schmitt inverter (see Stops at the Schmitt inverters), and caught all three planted faults, the drawn output stage's leg slip among them. On commit e0b72d2 (2026-12-26, 15:15 to 15:59 UTC, 43.5 minutes on 8 cores and 263 CPU minutes) it ended with `SIGNOFF PASS` for the macro and every leaf but the divider (`SIGNOFF OPEN` on `divider_settling`), `CI_EXIT=0`, with no solver stop in any run and 167 tests passed. The `system` bench found code 14 and counted 4 rises and 3 falls of `rst_n`, as expected. Its figures and the bench table are in the README.

### Clean-clone run of commit b1fe17a

`bash .ci/run` on a clean clone of commit b1fe17a (2026-12-26, 18:35 to 19:10 UTC, 34.9 minutes on 8 cores, 209 CPU minutes, beside the end of one design run, the code sweep, in its first 4 minutes) ended with `SIGNOFF PASS` for every leaf, the divider's settling row among them (0.451, 0.490 and 0.428 us), and met every row of the macro at the corners that it names, with no solver stop in any run (`spec` 1605 s). It exited with 2, because the macro's `faults` check caught two of its three planted faults (see Planted base-load fault). The `system` bench found code 15 and counted 4 rises and 3 falls of `rst_n`, as expected. Its `spec` check took 27 minutes against 34 in the run of commit e0b72d2, but see the next paragraph: the speed was the machine's, not the circuit's.

**Clean-clone run of commit 685b78e.** `bash .ci/run` on a clean clone of commit 685b78e (2026-12-26, 19:38 to 20:20 UTC, 41.7 minutes on 8 cores, 265 CPU minutes, beside nothing but a rebuild of the divider's GDS of a few seconds) ended with `CI_EXIT=0`: `SIGNOFF PASS` for every leaf, and `SIGNOFF OPEN` for the macro, whose every row was met at the corners that it names with no solver stop and whose `faults` check caught three of its four planted faults, the fourth being the listed base-load typo (see Planted base-load fault). `make rules` passed and the 167 tests passed. Every row's figure equals that of the run of commit b1fe17a to the last printed digit, yet every bench took about a fifth longer (the `lockout` bench 8.4 to 8.9 minutes a corner against 6.0 to 6.5, and as long as in the run of commit e0b72d2), so the shorter run of commit b1fe17a does not show that the half string made the runs faster.

### Planted base-load fault

The clean-clone run of commit b1fe17a failed its `faults` check: the planted typo that loads `base` with 40 pF in place of 40 fF (`tests/faults/base_load_typo.patch`) no longer failed `model_trip`. The transistors' rising trip came 7.76, 8.85 and 6.94 mV late against the model at tt, slow_cold and fast_hot, inside the row's 10 mV, against 23.8 mV at tt in the trial run of commit 0e439dd and 28.01 mV at slow_cold on commit 31155af. The half string halves the tap's source resistance (about 330 to about 165 kohm), and with it the lag that 40 pF adds. The row and the design stay as they are; the fault stays in, its comment says what it now does, and it is listed in `signoff/pending` as `ouray_trip:faults:base_load_typo`. A fourth planted fault is the model row's caught case: `tests/faults/trim_bit_repeated.patch` names `trim4` twice in the divider's instance of the top level, in place of `trim1`, so that the transistors trip at code 18 when the straps hold code 16, while the model takes its divider ratios from the divider's own block simulation. The four fault runs of `signoff run signoff/ouray_trip.toml --only faults` on the working tree after commit b1fe17a, with both fault entries (the command was then stopped during its fault-free baseline, which reruns every row), read `model_trip` at -24.66, -24.90 and -24.27 mV at tt, slow_cold and fast_hot on the new fault (caught), and again -7.76, -8.85 and -6.94 mV on the base-load fault (missed); the bias leg slip and the engine's check-step slip were caught as before.

### Review of commits bea7ce0 to 3fce9e6

Reading the diff found three faults, fixed in the commit after 3fce9e6. The `cycle` deck read `rst_n` and the rail at chosen times with measures that were not preset, so a failed measure would have kept the value of the time before and could have hidden a wrong level; every such measure is now preset to a value that fails its check, and the rail level that the 1 ms power-up reuses is checked. The `lockout` deck's check that `rst_n` was released before each step, and its reading of the falling trip and of the starting rail, had the same hazard and are preset and checked the same way. The leaf views (`[library]` and the six `[[cell]]` entries) stood in four configurations; they now stand once in `signoff/include/leaves.toml`, which the macro's, the design runs' and the plots' configurations include (the simulated netlist is unchanged, checked by comparing the `idle` deck's cells at tt with the clean-clone run of commit e0b72d2), and the core's crossings configuration, which had been given the other leaves' views by mistake, holds the core alone again.

**Clean-clone run of commit 9a6c702.** `bash .ci/run` on a clean clone of commit 9a6c702, which holds the fixes of the review below (2026-12-26, 20:47 to 21:25 UTC, 37.6 minutes on 8 cores, 233 CPU minutes, with nothing else running), ended with `CI_EXIT=0`: `SIGNOFF PASS` for every leaf, and `SIGNOFF OPEN` for the macro, with all 21 rows met at the corners that they name (the new `lockout_edges` at 0 at every corner), no solver stop, and three of four planted faults caught, the base-load typo listed. `make rules` and the 167 tests passed. Every other figure equals the run of commit 685b78e to the last printed digit. The README's figures and bench table come from this run.

### Review of commits 6f29f91 to 1aeebd7

The diffs of `benches/cycle.sp`, `benches/lockout.sp`, `benches/plots/plots.toml`, `benches/plots/trimmed.sp`, `benches/runs/crossings.toml`, `benches/runs/design.toml`, `signoff/ouray_trip.toml`, `signoff/include/leaves.toml`, `signoff/pending`, `layout/divider.tcl`, `layout/layout.mk`, `xschem/divider.sch` (each value against its comment), `xschem/output_stage.sch`, both fault patches, `doc/plots.py` and the document edits were read in full. The faults found, each fixed in commit 9a6c702:

- The `lockout` bench judged `rst_n` at the three step times and by the first fall after each step, so a chatter after a lockout or an extra release would have passed its row. It now writes both transients, announces one rise and one fall on the slow fall and three of each on the steps, and `benches/edges.py` counts them into a row of the project's own, `lockout_edges` (0 errors at every corner). `signoff sim signoff/ouray_trip.toml lockout --corner slow_cold --samples 0 -j 1` on the working tree read 1 and 1, and 3 and 3 edges, 0 errors, and the delay of 1.148 us as before.
- The plot decks' measures of the rail at a release or a trip, and of the rail current, were not preset, so a failed measure would have printed the value of the temperature before. Each now starts from a failing value and ends the run if it stays there. Of these decks only `trimmed.sp` was in the diff; `untrimmed.sp`, `hysteresis.sp`, `step.sp` and `power.sp` share the pattern and were fixed with it.
- The trimmed code stood twice, in `trimmed.sp`'s straps and in `doc/plots.py`; `doc/plots.py` now takes it from the deck's log.
- The captions of the power-up and brown-out plots quoted readings taken from the waveform by a script that was not committed, in this session and the ones before. `doc/plots.py` now prints them, with the edge count of `benches/edges.py` (3 rises and 2 falls, the collapse in the dip to 1.0 V counted as a fall). The dip to 2.6 V is timed from the rail passing the falling trip that the hysteresis deck reads (2.7865 V) in place of 2.77 V: 0.58 us.
- The README said that the half string raised the trim codes by one, two at slow_cold; they rose by one at tt and slow_cold, and fast_hot stayed at 16.
- The `cycle` deck reads the release on its 1 ms power-up 13.1, 1.2 and 6.5 us before the rail passes 2.94 V at tt, slow_cold and fast_hot: the ramp has no ripple, and `rst_n` releases at the trip. The edge count of the same waveform gives its one rise. A comment in the deck says why the reading is negative.
- `make plots` ran the `power` and `step` decks in 5.3 and 5.1 minutes beside other runs, over the 5 minutes that a run may take. The `step` deck's second transient ran at a 20 ns step limit against the `lockout` bench's 100 ns, and `power` at 100 ns with 100 kHz ripple; they now run at 100 and 200 ns. A second `make plots`, beside one `lockout` run for its first minutes, took 4.3, 4.7, 2.9, 4.2 and 4.1 minutes for `untrimmed`, `trimmed`, `hysteresis`, `power` and `step`, and every reading of the captions came out as before.
- The tie of RCASC's dummy was written beside the dummy loop; it is now one more slot of that loop, and KLayout's layout comparison found the GDS identical.

Not read in this range: the `trip`, `trim`, `model`, `system` and leaf benches, which it does not change; no mismatch run changed in it, so the draws of a search and its measurement were not checked again.

### Run time of the extracted leaves

With the drawn leaves every time step costs more. On the first 100 us of the shortened `trip` deck at tt (copies of one deck on the circuit of commit d38dd66): 59 s of CPU with every leaf but the core as its schematic, 91 s with the extracted divider alone, 96 s with every leaf extracted. The divider's extraction holds 252 rppd units and 2701 capacitors, 894 of them under 0.05 fF (16.5 fF of its 1565 fF). Without the coupling capacitors under 0.05 fF the same run took 77 s, and under 0.2 fF 73 s; neither cut was taken, because the macro's rows are meant to simulate the extraction as drawn.

## Overvoltage window

Commit 7291ee8 adds the overvoltage window: `divider_ov`, a second instance of the drawn core, of the output stage and of `level_down`, the ports `ov_en`, `ov_trim[4:0]`, `ov` and `flag_ov`, the engine's `target` input and the model's second channel. Figures in this section come from design runs on the working tree before that commit, every leaf extracted, made with `signoff sim signoff/ouray_trip.toml BENCH --corner C --samples 0 -j 1` beside six to eight other runs, unless a line says otherwise.

### Overvoltage divider

`divider_ov` is the lockout divider with RTOP lengthened from 109 to 259 kohm (418.97 to 999.40 um), which scales the code-16 ratio by 3.50/2.90, and a 20u/0.45u sg13_hv_pmos header above RH whose gate an inverter drives from `ov_en`. An operating point of both schematic dividers at 3.50 V and tt (code 16, `hyst_n` high) read ratios of 3.3893 and 2.8082, 1.2069 apart, and `casc` at 0.615 of the rail against 0.742, so that the second core sees the lockout core's `base` and `casc` at its own trip. The string draws 4.02 uA at 3.50 V; with `ov_en` low `base` sits at 8 uV and the string at under 1 nA (0.69, 0.62 and 7.7 nA at tt, slow_cold and fast_hot in the model bench's divider deck). The drawn divider has 151 units of 23.15 um, RTOP's 43 among them, with every stub at the row's centre as in the lockout divider; 151 units cannot split evenly, so `layout/centroids.py` reads the two groups 0.023 um apart (bound 2 um), and it starts from `casc`, because the string reaches VDD only through the header. The leaf measures 536.0 x 83.0 um and ends with `SIGNOFF PASS` in its own configuration (DRC clean, LVS matched).

Failures met on the way:

- With the lockout divider's CC (14 um square) the drawn divider settled `base` in 0.739, 0.799 and 0.683 us at tt, slow_cold and fast_hot against the 0.6 us of its row, and its schematic in 0.576, 0.627 and 0.531 us. The longer string settles more slowly behind the same filter, and its drawn wiring adds about 0.13 us at slow_cold. Smaller capacitors on the extraction gave 0.620 us at slow_cold for 10 um and 0.546 us for 7 um. CC is 7 um square, and `signoff run signoff/divider_ov.toml` reads 0.516, 0.545 and 0.492 us.
- With RH at the lockout divider's 29 kohm the `ovtrip` bench read 140.7, 148.9 and 126.5 mV of hysteresis at tt, slow_cold and fast_hot, 1.1 mV inside the 150 mV limit at slow_cold, where the readings fall on 10 mV ripple crests. RH is nine tenths of the lockout divider's (100.74 um), which moves each reading down by about 12 mV.

### Window design runs

These runs carry RH at 29 kohm and CC at 7 um square. The rising overvoltage trip at code 16 read 3.5234 V at tt on the rippled 1 mV/us ramp, 23 mV from 3.50 V (W2), and 3.5513 and 3.4891 V at slow_cold and fast_hot.

| bench | figure | tt |
|---|---|---|
| `ovtrim` | code found at 3.50 V and 27 C, trips at 27, -40 and 125 C | 14; 3.5006, 3.4899 and 3.4903 V (drift 10.7 mV) |
| `ovassert` | steps from 3.0 and 3.3 V, and 0.2 us after a release | 1.22 and 1.10 us, 1.85 us |
| `ovrelease` | step from 3.6 V, and 0.2 us after an assert | 0.80 us, 0.56 us |
| `ovramp` | `ov` on 10 us and 1 ms power-ups to 3.3 V | 1.58 mV, 0.19 mV |
| `ovidle` | rail current at 3.3 V, window enabled | 25.56 uA |
| `cycle` | errors with the window, longest release | 0, 0.687 us |

After RH was cut to 26 kohm (the working tree of commit 7291ee8, then of commit ba10e2a, whose dividers' GDS are identical), seven runs at a time:

| bench | figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `ovtrip` | rising and falling trip at code 16, hysteresis | 3.5063 and 3.3827 V, 123.5 mV | 3.5371 and 3.4023 V, 134.7 mV | 3.4810 and 3.3627 V, 118.3 mV |
| `ovtrim` | code, trips at -40, 27 and 125 C | | 13; 3.5022, 3.4984 and 3.4930 V | 16; 3.5069, 3.5010 and 3.4809 V (drift 26.0 mV) |
| `ovassert` | steps from 3.0 and 3.3 V, and 0.2 us after a release | | 1.30 and 1.17 us, 2.77 us | 1.13 and 1.00 us, 1.26 us |
| `ovrelease` | step from 3.6 V, and 0.2 us after an assert | | 0.93 us, 0.56 us | 0.65 us, 0.50 us |
| `ovramp` | `ov` on 10 us and 1 ms power-ups to 3.3 V | | 1.61 mV, 0.23 mV | 1.38 mV, 0.61 mV |
| `cycle` | errors, longest release | | 0, 1.44 us | 0, 0.57 us |
| `system` | errors, codes, trimmed trips | 0; 15 and 15; 2.9025 and 3.5066 V | | |

With `ov_en` low the `lockout` bench read 0.994, 1.148 and 0.857 us with 0 wrong edges at tt, slow_cold and fast_hot, the figures of the clean-clone run of commit 9a6c702 without the window, and took 32.5, 34.6 and 31.0 minutes against 6.2 to 7.3.

With `ov_en` low, the `trip` bench's nominal part read 2.9220/2.7824, 2.9277/2.7927 and 2.8923/2.7624 V rising and falling at tt, slow_cold and fast_hot, the run of commit 9a6c702's figures to the printed digit, the `ramp` bench 1.53, 1.56 and 1.35 mV on the 10 us ramp and 0.17, 0.22 and 0.60 mV on the 1 ms ramp, and `brownout` and `fallrise` 0 errors at tt, each run taking 16 to 20 minutes beside seven others. A last batch read 0 errors for `brownout` and `fallrise` at slow_cold and fast_hot (14 to 16 minutes) and for `powerup` at tt (7 minutes); its three `ripple` runs were stopped unfinished after 26 minutes.

The `idle` bench with `ov_en` low read 16.80 uA at tt (limit 20 uA), 1.29 uA above the run of commit 9a6c702: the second output stage keeps its bias, as the model bench's idle figure for it (1.290 uA) says.

The clean-clone run of commit 7291ee8, stopped after 25 minutes (see Run time of the window), had by then run the `trim` bench's searches and two of its three trip decks at each corner: codes 15, 13 and 16 at tt, slow_cold and fast_hot, as in the run of commit 9a6c702, with trips of 2.8998 and 2.9121 V (27 and -40 C) at tt, 2.9023 and 2.9023 V (-40 and 27 C) at slow_cold, and 2.8923 and 2.9122 V (125 and -40 C) at fast_hot; the readings farthest from 2.90 V in the run of commit 9a6c702 (2.9121, 2.9023 and 2.9122 V) are among them to the printed digit.

In the `system` run both searches ended with `done` high and `fail` low, and the edge count found 5 rises and 4 falls of `rst_n` and 3 and 3 of `ov`, as the deck announces. At fast_hot the `cycle` bench's rail of 3.6 V lies above the overvoltage trips, and it counted 2 rises and 2 falls of `ov` on the 10 us cycle and one rise on the 1 ms power-up, as expected there.

The model bench (every corner, parameters from the block decks of `divider_ov`, the core and the output stage at 3.50 V) read the model's rising overvoltage trip -0.27, -0.37 and -0.28 mV from the transistors' at tt, slow_cold and fast_hot. The engine bench searched both targets over its twelve offsets with no failure, and the planted check-step slip failed 13 of its 24 searches (a scratch run of `benches/engine.py` with the patched engine).

The model bench's supply detector deck took the first rise of `valid`, which at fast_hot came at 0.185 V, where leakage holds `valid` above half of a tiny rail (the detector's own deck takes the last rise for that reason). It now takes the last rise on the ramp, and a run at fast_hot read 2.028 V, with the model rows at -0.37 and -0.30 mV.

W2 asks for code 16 within 60 mV of 3.50 V at tt: the `ovtrip` run above read 3.5063 V. The code sweep of the second channel on the macro (`signoff sim benches/runs/design.toml codesweep_ov --corner tt --samples 0 -j 1`, search mode at 3.50 V) first ran into the 30-minute time-out, and with the time-out tripled it stopped after 78 minutes with "timestep too small" at 270 us, as the search code stepped from 24 to 25, with "trouble with node vdd"; the cause was not looked into, and the run stands as a failed record of `make runs`. Run again on the tree of commit f413449 (solver options with KLU and trtol=1, every leaf extracted, beside seven to nine other runs), it finished in 79 minutes: steps of 11.73 to 12.20 mV over every code (`code_step_ov` 12.20 mV against its 14 mV), scaled to code 16 at 3.50 V, code 0 at 3.306 V and code 31 at 3.681 V. Operating points of the schematic `divider_ov` at 3.50 V and tt (`hyst_n` high, `ov_en` high) over every code, scaled to the `ovtrip` run's 3.5063 V at code 16, put code 0 at 3.312 V and code 31 at 3.689 V, with steps of 11.72 to 12.38 mV, the smallest at the carry from 15 to 16. The model bench's divider deck on the same schematic fits the five bit steps to every code within 156 ppm at fast_hot.

### Assert after a release

`ov` rising is the output stage's release, and after a lockout (`ov` falling) that stage holds its decision for 2.22, 3.19 and 1.57 us at tt, slow_cold and fast_hot (see Stops at the Schmitt inverters), while the hysteresis moves `base_ov`. A step above the rising trip that lands 0.2 us after `ov` fell therefore waits for the hold: 1.85 us at tt, against 1.22 and 1.10 us from a steady rail. The case is kept as a row of its own, `ov_assert_after_release`, and listed in `signoff/pending`, because at slow_cold the hold alone exceeds 2 us. A shorter hold after a lockout would change the lockout channel's rows and was not attempted.

The hold after a lockout is set by the timer's starved pull-down MNS2 (0.5u/6u), which the lockout channel keeps weaker than the pull-up on purpose. Three sizes were tried on the schematic output stage alone (`ngspice -b` on a block deck with the core stand-in of 1 Mohm and 30 fF, 3.6 V, `cmp` back at the released level 0.22 us after it fell, time from its return to the output's release): 1.67, 2.54 and 1.09 us at tt, slow_cold and fast_hot as drawn; MNS2 1.0 um wide 0.69, 1.04 and 0.43 us; 2.0 um wide 0.20, 0.36 and 0.11 us; 3 um long 0.54, 0.73 and 0.38 us. On the macro (a copy of the `ovassert` deck's netlist at slow_cold with every leaf extracted and the overvoltage output stage's MNS2 widened to 1.0 um in its extraction, `ngspice -b`, trtol=3) `ov` asserted 1.18 us after the step that lands 0.2 us after `ov` fell, against 2.77 us, and 1.31 and 1.18 us after the steps from a steady rail, with 0 wrong `ov` edges (`benches/edges.py` on the run's waveforms).

The overvoltage channel therefore has its own leaf, `output_stage_ov`: the output stage with MNS2 1.0 um wide, drawn by the same script (`layout/output_stage_ov.tcl` sets the cell's name and that width before it reads `layout/output_stage.tcl`; the lockout stage's GDS is unchanged, compared with KLayout's LayoutDiff). Its own configuration `signoff/output_stage_ov.toml` adds the row `release_after_fall` (at most 1.5 us from `cmp` back at the released level 0.2 us after it fell to the output's release): `signoff run signoff/output_stage_ov.toml` ended with `SIGNOFF PASS`, DRC clean and LVS matched, `output_delay` 19.7, 25.7 and 13.6 ns and `release_after_fall` 0.854, 1.248 and 0.573 us at tt, slow_cold and fast_hot. The lockout channel keeps its stage and its longer hold. The model bench takes the overvoltage channel's delays with this stage.

### Run time of the window

The first 100 us of the `ramp` deck at tt, run side by side on copies of one deck, took 148 s without the overvoltage channel, 300 s with it and `ov_en` low, and 306 s with `ov_en` high. The second core and `divider_ov`'s extraction (3025 elements, 2418 of them capacitors, against 2756 and 2202 for the lockout divider) double the cost of each point whatever `ov_en` does. Without the channel the deck took 4966 points at 44 ms each beside seven other runs, against the 20 ms of the note on Short runs, so this machine was slower too. Beside seven other runs the `ramp` deck took 10.9 minutes at tt (2.6 in the clean-clone run of commit 9a6c702), `cycle` with the window 25 minutes (5.6), `ovtrip` 18, `ovtrim` 15, `ovramp` 12, the model bench 12.6 to 22.5 and the first `ovassert` and `ovrelease` decks about 30 minutes. The macro's configuration therefore sets `patience = 3`, which triples every run's time-out of 30 minutes.

Where the cost lies was read on the first 20 us of the `ramp` deck at tt (the power-up, 2412 points), on copies of its netlist with one kind of leaf put back to its schematic, four copies run side by side beside seven other runs: 373 s with every leaf extracted, 257 s with both dividers as schematics, 337 s with the core as its schematic and 387 s with the output stage as its schematic. The two drawn dividers thus take about a third of every point. Each is a chain of rppd units, every one an r3_cmc device with its own thermal node, and RCASC alone is 101 of them in each divider (with its dummy), where the schematic has one resistor. A second set of copies, three run side by side with nothing else, read 237 s for the full extraction, 201 s with each divider's RCASC units and the 796 capacitors on their inner nodes replaced by one 2000 um rppd, and 155 s with both dividers as schematics: one RCASC device would save about a sixth of every point. Drawing RCASC as one bent rppd, which changes the lockout divider too, and leaving the smallest coupling capacitors out were not tried.

The first cut of `ovassert` and `ovrelease` paused their transient with `stop when` once both trips were measured, appended the steps to the rail's PWL and resumed, so that one power-up served the whole deck. All six runs (three corners each) passed the pause and then ran into the 30-minute time-out, while the two-transient decks had finished at tt in about 30 minutes; the cause was not looked into, and the decks keep two transients.

### Shorter runs with the window

The clean-clone run of commit 7291ee8 was stopped because a whole run would have taken about 1600 CPU minutes, and the landing CI of that submission ran into its two-hour limit in the macro's `spec` check. Three changes cut the cost without touching a circuit, a limit or a row's event. Each figure below comes from a run on this machine, every leaf extracted, with `ngspice -b` on copies of the `trip` deck's netlist at tt (rows 1 to 3) or with `signoff sim signoff/ouray_trip.toml BENCH --corner tt --samples 0 -j 1` beside six other runs (rows 4 on).

1. Solver, tried and taken back. ngspice 45 here is built with KLU and uses Sparse 1.3 unless told. The first 60 us of the `trip` deck (the power-up and the release) took 572 s with Sparse 1.3 and 373 s with KLU, for 4156 and 4141 accepted points. A profile of a run under KLU put about a quarter of the time in the PSP transistor model, a tenth in the rppd model and most of the rest in ngspice's own device code. Commit f413449 added `klu` to `spice/options.spice`, and the clean-clone run of commit 0e9de71 then stopped the `lockout` bench at fast_hot in its first operating point (3.6 V, `ov_en` low): "singular matrix" at an inner node of an rppd unit of `divider_ov`, whose string floats behind its open header, then "Transient op failed, timestep too small". The unit test that probes the mismatch draws failed the same way on the schematic cells with mismatch seed 2 and held without mismatch. Sparse 1.3 solved both. KLU was taken out again, and the gains below are without it.
2. Dummies. The core's extraction carried 65 devices whose every terminal is one net (56 npn13G2, 4 rppd and 5 MOS dummies), each with the inner nodes that the simulator solves at every point while no current leaves them. `make layout` now drops such devices from the core's own netlist (`layout/shorted.awk`); the same 60 us took 346 s (under KLU, against 373 s). `signoff run signoff/ouray_core.toml` ended with `SIGNOFF PASS` on that netlist. Without the overvoltage half the same 60 us took 192 s, so the second channel still doubles each point.
3. Operating-point starts. A power-up from 0 V and its release cost about 4000 accepted points, more than the rest of most decks, and every decision (a release or a lockout) about 1200 points and as many rejected ones, spent on the output stage's logic edges at steps of 2 to 30 ps. The benches whose rows are not about the power-up now start from the operating point at their first rail, with the output stages' latch node `held` set by `.ic` to the state that the rail leaves (low for locked, high for released); the deck checks that state before it measures. The rows' events are those of before: the same ramps at the same rates, each starting on a whole ripple period where the deck has ripple, the same steps and the same edge counts less the power-up's release. The `trip` bench reads each trip on a transient of its own and stops it once `rst_n` is past its half rail, and the trim bench's trip decks stop the same way; the other benches keep their whole transient, so every edge after an event is still counted. `trip` at tt took 4.7 minutes alone against 21.7 and read the same rising trip, falling trip and hysteresis (2.9220 V, 2.7824 V, 139.57 mV). The other decks at tt read: `lockout` 0.994 us and 0 errors (18.9 min), `ovtrip` 3.5063 V and 123.5 mV, 0 errors (8.2 min), `ovassert` 1.21 us from a steady rail and 1.86 us after a release, 0 errors (21.5 min), `ovrelease` 0.80 us (17.0 min), `trim` 2.9121 V and 12.43 mV of drift (10.0 min), `ovtrim` 3.4893 V (11.1 min), `ripple`, `brownout` and `fallrise` 0 errors (16.6, 6.1 and 5.8 min), `idle` 16.80 uA and `ovidle` 25.61 uA (0.5 min each). These runs were made under KLU (item 1).

The power-up benches (`ramp`, `ovramp`, `powerup`, `cycle`, `system`) keep their power-ups, which are their rows' events. The model bench's transistor ramps start from the operating point at the ramp's first rail as well, while its model ramps keep the power-up, so that the model's bistable node settles low; both then hold that rail until 20 us and run the same ramp.

A clean-clone run of commit f413449 (the three changes above) was stopped after 24 minutes, once its order of work was clear: the trim bench and the 30 `trip` samples had finished (samples of 4.2 to 4.7 minutes each beside seven other runs; untrimmed sigma 20.57 mV, trips 2.8737 to 2.9623 V; codes 15, 13 and 16 with trimmed trips of 2.9121, 2.9023 and 2.9122 V as before), and the rest of the rows, at the minutes a run of the design runs above, would have put the whole run near two hours, the landing CI's limit. Two more changes followed:

4. Truncation tolerance, the fourth solver attempt (the first three are under Short runs). Its figures were read under KLU. The stops that trtol=3 met then (with reltol 2e-4) fell where the output stage's Schmitt inverters began to flip, and both Schmitt feedback pairs have since been removed (see Stops at the Schmitt inverters). On the `trip` deck at tt (KLU, both transients from the operating point, `ngspice -b` beside three other runs) trtol=3 took 1292 and 1035 accepted points and 697 and 539 rejected ones through the rise and the fall against 1847, 1472, 1271 and 994 under trtol=1, 173 s of CPU against 265 s, and read 2.921959 and 2.782394 V against 2.921967 and 2.782401 V; trtol=2 took 1457 and 1171 accepted points and read 2.921961 and 2.782398 V. `spice/options.spice` sets trtol=3 with reltol 1e-4 and backward Euler as before. A larger `itl4` (40) left the points unchanged (1847 and 1271): the rejections are truncation-error ones, not failed Newton iterations.
5. Order. In the stopped run sign-off started the runs in the order of the rows, the specification's first (the trim bench, the `trip` samples, then `lockout`, `ramp`, `idle`, `system`, `cycle` and the model bench, then `brownout` and `powerup`), so the window's benches, among the longest, would have started last. The project's own rows now stand with the longest runs first.

The clean-clone run of commit 93c32da (KLU out, trtol=3, the overvoltage channel's own output stage; started 07:15 UTC) reached the macro's `spec` check after 4 minutes and ran 488.6 minutes of runs there in 63 minutes. In that run sign-off did not follow the order of the project's own rows: it started `ripple`, `ovtrim`, `brownout`, `fallrise`, `powerup` and `ovidle` after the specification's benches, and it never started `ovassert`, `ovrelease`, `ovramp`, `ovtrip` or the nominal `trip` runs, whose rows it refused before running them: their decks never used the corner's `{vdd}` (the window's decks set their own rails, the new `trip` deck its own ramps), which a row must then say in its reason. The `ovassert`, `ovrelease`, `ovtrip` and `ovramp` decks had never used `{vdd}` since commit 7291ee8, and no whole run had reached that check before. It also refused `trip_sigma`: the new `trip` deck printed `rise_v` once from its measure and once from a copy through a string of six digits, and the two differed in 26 of the 30 samples. Fixed after it: the `trip` deck starts its fall at the corner's rail and prints each trip once, and the window's rows say in their reason that their decks set their own rails. Every row that it ran was met, with no solver stop: the figures are in the README (Results). The untrimmed sigma from the 30 samples' first printed trips is 20.60 mV. Design runs of the corrected decks at every corner (`signoff sim signoff/ouray_trip.toml BENCH --corner CORNER --samples 0 -j 1`, seven runs at once, partly beside the end of that run) met every row that the run had refused: `trip` 2.9220, 2.9276 and 2.8923 V rising, 2.7824, 2.7927 and 2.7624 V falling, 139.56, 134.90 and 129.90 mV of hysteresis at tt, slow_cold and fast_hot; `ovtrip` 123.50, 134.66 and 118.37 mV with 0 wrong edges; `ovassert` 1.21, 1.31 and 1.13 us from a steady rail and 0.80, 1.18 and 0.54 us after a release, 0 wrong edges; `ovrelease` 0.80, 0.93 and 0.65 us, 0 wrong edges; `ovramp` 1.57, 1.61 and 1.37 mV and 0.18, 0.23 and 0.61 mV.


### Review of commits 227c219 to ca9953f

The diffs of `spice/ouray_trip.spice`, `xschem/divider_ov.sch` (its text against its values), `benches/ovramp.sp`, `benches/ovassert.sp`, `benches/ovrelease.sp`, `benches/ovtrip.sp`, `benches/ovidle.sp`, `benches/cycle.sp`, `benches/system.sp`, `benches/trim.py` and the document edits were read again; the helpers' files (`layout/divider_ov.tcl`, `benches/model.py`, `benches/engine.py`, the RTL and the tests) were not read again in full. Faults found, fixed after commit ca9953f:

- `xschem/divider_ov.sch`: RHALF's comment said that the trip centres on 2.90 V, copied from the lockout divider; it reads 3.50 V. RTOP's comment said that it sets code 16 at 3.50 V with the lockout's ratio of 2.804; with the shorter RH code 16 read 3.506 V at tt, and the comment says so. The netlist is unchanged.
- `benches/ovramp.sp` read `ov`'s top and bottom, the release and the rail with measures that were not preset, so a failed measure in the 1 ms transient would have kept the 10 us transient's value. Each is preset to a failing value before each transient. A run at fast_hot afterwards read the same 1.38 and 0.61 mV.
- Also met this session, each recorded above: the full CC missed the settling row, the 29 kohm RH left 1 mV of hysteresis margin, the one-transient `ovassert` and `ovrelease` decks ran into the time-out, the `system` design run ran into the 30-minute time-out before `patience = 3` (its rerun passed in 30.3 minutes), the code sweep of the second channel stopped the solver, and the model bench's detector deck took the wrong rise of `valid`.

Still standing: `layout/divider.tcl` and `layout/divider_ov.tcl` still repeat their slot set-up and select routing (about 80 lines in runs), with the ov_en inverter's wiring as the difference; the string, the logic cell and the capacitor stand once in `layout/string.tcl`. The `system` deck reads the codes and levels at chosen times with measures that are not preset, as before this change, guarded by its check that the transient reached its end; its `rst_n` and `ov` edges are counted by `benches/edges.py`.

### Review of commits f5257b4 to 8fc3b7d

The diffs of `benches/trip.sp`, `benches/lockout.sp`, `benches/ovrelease.sp`, `benches/trim.py`, `benches/idle.sp`, `benches/ovidle.sp` and `layout/output_stage_ov.tcl` were read again after the session's last commit; the other files of the change (`benches/ovassert.sp`, `benches/ovtrip.sp`, `benches/fallrise.sp`, `benches/ripple.sp`, `benches/brownout.sp`, `benches/model.py`, `benches/output_stage_ov.sp`, the Makefile, the configurations and the documents) were read when written, not again in this review. Found and fixed:

- `benches/trip.sp` and the trim bench's trip decks preset the measure of the output's level at the start of the ramp to -1, the passing value for a start that must be low, so a failed measure would have passed the check. Both now preset it to the failing value 1.
- `benches/idle.sp` and `benches/ovidle.sp` read the rail, the outputs and the current with measures that were not preset; each is now preset to a failing value. A run at tt afterwards read the same 16.80 and 25.61 uA.
- `layout/output_stage_ov.tcl` said that the wider MNS2 makes the hold after `ov` falls about half as long; the block run read 1.04 against 2.54 us at slow_cold, less than half, and the comment says so. The layout is unchanged.

Design failures of this session, each recorded above with its cause and fix: KLU's failed operating points with `divider_ov` disabled (taken back out); the `trip` deck's second copy of `rise_v` through a six-digit string (each trip now printed once); the window's decks that never used `{vdd}` since commit 7291ee8 (their rows now say why); the one-transient `trip` deck's fall that no longer used the corner's rail (the fall now starts there); the probe test that KLU failed (passes again under the sign-off options without KLU).

Standing: `ovassert` and `ovrelease` each run the same first transient to find the overvoltage trips, and `benches/output_stage_ov.sp` repeats most of `benches/output_stage.sp`, with the return of `cmp` and its timing as the difference.

### Landing run of commit 58b3352

The landing CI of commit 58b3352 failed with exit 2 after 6707 s; what it printed of the run ended with the leaves' configurations (all `SIGNOFF PASS`) and `make[1]: *** [Makefile:83: signoff] Error 1`, without the macro's verdict. A clean-clone `bash .ci/run` of the same commit here (started 11:36 UTC, beside design runs of this session that took one to four more cores for most of it) ran 120.6 minutes and 764 CPU minutes and showed the cause: the macro's `spec` check met 30 of its 33 rows and stopped on `engine_route`, `engine_setup` and `engine_hold`, whose `flow` bench exited with "the stock flow stopped". The stock flow's log read `make[2]: *** No rule to make target 'results/ihp-sg13g2/trim_engine/base/2_1_floorplan.sdc'`. Since commit 699093c `make test` runs the sign-off runs with `-j3 -k`; that make's flags and job server reach the flow script through MAKEFLAGS, and the stock flow, run as a sub-make in parallel, asked for a file that an earlier stage writes without a rule. The clean-clone run of commit 93c32da, the last before that change, ran the flow in 3.3 minutes. `flow/run_flow.py` now removes MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES from the stock flow's environment, and a unit test holds it to that. With MAKEFLAGS set to `-kj3` the old script stopped the same way and the new one finished with 0 route violations and 78.26 and 0.139 ns of derated setup and hold slack, as in the run of commit 93c32da.

Every other row of that run was met, with no solver stop: the same codes (15, 13, 16), hysteresis 139.56, 134.90 and 129.90 mV, `ovassert` 1.21, 1.31 and 1.13 us and 0.80, 1.18 and 0.54 us after a release, `ovrelease` 0.80, 0.93 and 0.65 us. Its faults check took 984 s with 3 of 4 caught (`base_load_typo` listed as before). The faults ran side by side, but each fault's model bench ran two corners at once and then the third, so that check took twice the model bench.

Run time. `python3 doc/bench_times.py` read 805.8 minutes of runs in the `spec` check of that run, slowed by the design runs beside it. Two cuts were tried:

1. The model bench now runs the overvoltage channel's decks beside the lockout channel's and the detector's, and the two channels' ramps side by side, two ngspice runs at once, each on one thread and with files of its own. At tt (`signoff sim signoff/ouray_trip.toml model --corner tt --samples 0 -j 1`, beside the clean-clone run) it took 8.0 minutes and read the same -0.35 and -0.28 mV as before; the overvoltage channel's core deck (3.9 minutes) and ramp (3.2 minutes) are now its longest path. The planted faults that rerun the model bench are shortened by as much.
2. Taken back: one deck for the overvoltage assert and release steps in place of `ovassert` and `ovrelease`, which run the same first transient to find both trips (about 5.5 minutes a corner). The merged deck read the same delays at tt (1.21281, 0.80344 and 0.79763 us) and met every row at slow_cold, but at fast_hot its release steps' operating point (3.6 V, both outputs' latch nodes set high) failed: gmin and source stepping failed, then "Transient op failed, timestep too small" at an npn13G2 of the lockout core. The same operating point converged at once in the `ovrelease` deck's netlist, and in the merged one only with the lockout stage's latch node set to 3.0 V (by source stepping) or, at tt, to the rail; the disarmed assert tester's elements alone moved it. The two decks stay.

The trip bench's 30 samples run the fall as well, which only the nominal runs' hysteresis needs. A sample run cannot be told from a nominal one inside the deck: sign-off writes the `seed` option into both, and the mismatch libraries differ only in their parameters.

The clean-clone run of commit 720ad52 (both changes above; started 13:43 UTC, nothing else run beside it) ended with exit 0 after 107.2 minutes and 803 CPU minutes: every leaf's configuration `SIGNOFF PASS`, the macro's `SIGNOFF OPEN` with its `spec` check meeting all 33 rows (733.7 minutes of runs in 94.8 minutes, the stock flow in 3.9 minutes with the same slacks) and its faults check catching 3 of 4 in 694 s against 984 s, the model bench at 6.4 to 7.1 minutes a corner against 8.5 to 9.7. Of the figures that it shares with the run of commit 58b3352, the `trip` hysteresis and the `ovassert` and `ovrelease` delays were compared and are the same; the untrimmed sigma of its 30 samples reads 20.60 mV (2.8732 to 2.9623 V).

### Review of commits 58b3352 to 720ad52

The diffs of `benches/model.py`, `flow/run_flow.py` and `tests/test_flow.py` were read again after the clean-clone run; the merged step deck, taken back before any commit, is described above and not kept. Found: a failure in the lockout channel's decks of the model bench now waits for the overvoltage channel's decks to end (at most about four minutes) before the bench exits with it, which the bench's failure path allows; nothing changed. The bench still runs each ngspice deck under `simulate.run_ngspice`'s time-out of 1500 s, a limit in seconds that this change did not add. Not read again: the README, the datasheet and `signoff/pending` edits beyond their figures, which were compared with the run's `spec/values.csv`, its run logs and the leaves' `values.csv`.

### Review of the diff since commit 58b3352

Read again as a whole after commit ef8cea3: the diffs of `benches/model.py`, `flow/run_flow.py`, `tests/test_flow.py`, `README.md`, `doc/datasheet.md`, `doc/design_notes.md` and `signoff/pending` against commit 58b3352. No netlist, deck or layout changed, so no device size, measure, edge count or mismatch draw is touched by the change. Found:

- The README's leaf table gave `level_up` at fast_hot as 8.5 / 7.3 ns; the clean-clone run of commit 720ad52 read 8.4484 / 7.2427 ns, and the table now says 8.4 / 7.2 ns. The `output_stage` row (19.8, 25.8 and 13.7 ns, from an earlier run) was corrected to that run's 19.7, 25.7 and 13.6 ns when the table was moved to it.
- The README's run-time paragraph said that the run reached the macro's `spec` check after about 5 minutes; the run folders show the macro's sign-off starting about one minute after the CI began, its `spec` time of 94.8 minutes including the netlists' configuration. Corrected.
- The README and these notes said that every figure shared by the runs of commits 58b3352 and 720ad52 is the same; only the `trip` hysteresis and the `ovassert` and `ovrelease` delays were compared, because the earlier run's folder was removed before the rest were read. Both now say so.
- Fix at the wrong depth, standing: the stock flow's failure came from `make test` handing `-j3 -k` and its job server to everything below the sign-off run. The fix removes them where the stock flow starts, which also guards `make flow` called from a parallel make, but the sign-off run itself still inherits them, and so do the commands that it starts: the planted faults' builds (`make layout`, `make netlist`, `make engine`) and the `reset` bench (`make -s reset-test`). Those ran without fault in the clean-clone run of commit 720ad52. Starting `signoff run` in the Makefile without MAKEFLAGS is the deeper fix; it was not made, because a change to the Makefile needs a whole clean-clone run (107 minutes) that did not fit in this session after the review.

### VDDC's current and the model's defaults

**VDDC's current left out of the documents.** The `level_down` schematic's comment gave its weak pulls "under 1 uA of VDDC when up", and the README and the datasheet gave VDDC as a supply of the search path alone, with supply-current rows that said "divider and every bias included". Cause: the `idle` and `ovidle` benches read the VDD source alone, and the comment's figure came from no recorded run; read from the schematic, one of `in_n` and `out` is high whenever VDDC is up, so one of the two pulls (sg13_hv_nmos, W 0.5 um, L 40 um, gate on VDD) always conducts from VDDC, in mission too. Fix (commit 651cc26, documents and that comment only): the VDDC rows say that both `level_down` shifters draw a static current from VDDC while it is up, and the supply-current rows say that they give the current from VDD without VDDC's. No run of the project measures VDDC's current, so no figure is given; the `level_down` netlist written by xschem is the same before and after the comment's change.

**Model defaults of earlier circuits.** The fitted defaults in `model/ouray_trip.va` are the model bench's tt figures of commit d3d6b0b (lockout channel) and of commit 7291ee8 (overvoltage channel, before it had its own output stage). Cause: the bench writes its card at run time, and the defaults were not renewed as the circuit changed. Fix (commit 651cc26, words): the README, the datasheet and the model's comment say so and point to the card, `model_parameters.spice` in `build/signoff/ouray_trip/spec/model/CORNER/`, where the clean-clone run of commit 651cc26 wrote it at all three corners; its tt card differs from the defaults (ratio_hyst_ov 0.1001 against 0.1112, divider_conductance 1.427e-06 against 7.227e-07 S). The defaults were not changed, because the `engine` bench runs on them.

### Review of the diff since commit 948969e

Read as a whole: the diffs of `README.md`, `doc/datasheet.md`, `doc/design_review.rst`, `model/ouray_trip.va`, `signoff/ouray_trip.toml` and `xschem/level_down.sch` against commit 948969e. No device, deck, measure, edge count or mismatch draw changed. No new figure was added to the documents. Found, and left as it is:

- Written more than once: the model's defaults sentence and the card's path stand in the README, the datasheet and the model's comment, and the VDDC sentence stands in the README and the datasheet. Issue 20 asks for each place, and the datasheet is read without the README. The datasheet's overvoltage table repeats the lockout's supply-current row of its main table, as it did before this change.
- Fix at the wrong depth, standing: the documents give no figure for VDDC's current, because no bench reads it. The deeper fix is for the `idle` bench to read its VDDC source as well. The model draws no current from VDDC, and its defaults still describe earlier circuits. None of these was made, because issue 20 asks for documents alone.

## Model records

These records run the Verilog-A model, not the transistors. At each corner its parameters come from the `model` bench's own block simulations (`benches/model.py`, called through its `block_parameters`), which run the divider, the supply detector and the output stage as schematics and the core as its extracted layout. Both records were made on the circuit of commit 5be34fd (the working tree differed from it only in the `system` bench, which neither record runs) and recorded in commit 274a6c2. They used the sign-off solver setting at every corner, by `make model-codes` and `make model-search`, which call `signoff sim benches/runs/design.toml modelcodes --corner tt,slow_cold,fast_hot --samples 0 -j 1` and `signoff sim benches/runs/design.toml modelsearch --corner tt --samples 0 -j 1`. Every block deck of both completed, and neither met a solver stop or the unreadable line below.

### Failures of the runs of commits 2f3acd7 and 54dc0b2

These were met on the circuit before the sense clamp was removed (commits 2f3acd7 and 54dc0b2), whose records the tables below replace. Under the sign-off solver setting (`maxord=1`) the core deck of the block runs stopped at tt with "timestep too small" at the Q1 unit `xcore.x235`, 161.25 us into the deck, 0.6 us after the release step. The records of that circuit were therefore made partly under `maxord=2`, where the same deck then stopped at slow_cold.

Three of the eight tt runs of these benches and the `model` bench failed in the divider deck with "divider printed no lockout_13". The bench merged ngspice's standard error into its log, and a "Starting dynamic gmin stepping" note landed in the middle of that figure's line, so the figure could not be read. The failure is random, and the `model` bench shared it. Since commit 0bfeca2 the `model`, `engine` and `trim` benches read their figures from ngspice's standard output alone.

### Trips over every code

Each code is a separate model instance with its straps on the rail or ground, `force` and `test_en` low, on one rail that rises from 2.45 to 3.30 V at 0.2 mV/us and falls back. A trip is the rail at which `flag` crosses half of VDDC, which carries the decision without the output delays. The model's 0.1 mV trip width puts each flip about 0.4 mV inside the ideal trips VB* times the ratio.

| code | tt rising / falling | tt step | slow_cold rising / falling | slow_cold step | fast_hot rising / falling | fast_hot step |
|---|---|---|---|---|---|---|
| 0 | 2.70591 / 2.59132 V | - | 2.72124 / 2.60606 V | - | 2.68142 / 2.56789 V | - |
| 1 | 2.71800 / 2.60340 V | 12.09 mV | 2.73339 / 2.61821 V | 12.15 mV | 2.69334 / 2.57981 V | 11.92 mV |
| 2 | 2.73005 / 2.61546 V | 12.05 mV | 2.74550 / 2.63032 V | 12.12 mV | 2.70528 / 2.59175 V | 11.94 mV |
| 3 | 2.74214 / 2.62754 V | 12.09 mV | 2.75765 / 2.64247 V | 12.15 mV | 2.71719 / 2.60367 V | 11.92 mV |
| 4 | 2.75418 / 2.63960 V | 12.04 mV | 2.76976 / 2.65458 V | 12.12 mV | 2.72919 / 2.61566 V | 12.00 mV |
| 5 | 2.76627 / 2.65168 V | 12.09 mV | 2.78191 / 2.66673 V | 12.15 mV | 2.74111 / 2.62758 V | 11.92 mV |
| 6 | 2.77832 / 2.66374 V | 12.05 mV | 2.79403 / 2.67888 V | 12.12 mV | 2.75304 / 2.63952 V | 11.94 mV |
| 7 | 2.79041 / 2.67582 V | 12.09 mV | 2.80618 / 2.69099 V | 12.15 mV | 2.76496 / 2.65143 V | 11.92 mV |
| 8 | 2.80248 / 2.68789 V | 12.06 mV | 2.81831 / 2.70314 V | 12.14 mV | 2.77705 / 2.66352 V | 12.08 mV |
| 9 | 2.81457 / 2.69997 V | 12.09 mV | 2.83046 / 2.71528 V | 12.15 mV | 2.78896 / 2.67544 V | 11.92 mV |
| 10 | 2.82662 / 2.71203 V | 12.05 mV | 2.84258 / 2.72740 V | 12.12 mV | 2.80090 / 2.68738 V | 11.94 mV |
| 11 | 2.83871 / 2.72412 V | 12.09 mV | 2.85472 / 2.73954 V | 12.15 mV | 2.81282 / 2.69930 V | 11.92 mV |
| 12 | 2.85075 / 2.73617 V | 12.04 mV | 2.86684 / 2.75166 V | 12.12 mV | 2.82482 / 2.71129 V | 12.00 mV |
| 13 | 2.86284 / 2.74825 V | 12.09 mV | 2.87899 / 2.76381 V | 12.15 mV | 2.83673 / 2.72320 V | 11.92 mV |
| 14 | 2.87489 / 2.76030 V | 12.05 mV | 2.89110 / 2.77593 V | 12.12 mV | 2.84867 / 2.73515 V | 11.94 mV |
| 15 | 2.88698 / 2.77239 V | 12.09 mV | 2.90325 / 2.78807 V | 12.15 mV | 2.86059 / 2.74706 V | 11.92 mV |
| 16 | 2.89912 / 2.78452 V | 12.13 mV | 2.91545 / 2.80028 V | 12.20 mV | 2.87281 / 2.75929 V | 12.22 mV |
| 17 | 2.91121 / 2.79661 V | 12.09 mV | 2.92760 / 2.81242 V | 12.15 mV | 2.88473 / 2.77120 V | 11.92 mV |
| 18 | 2.92326 / 2.80866 V | 12.05 mV | 2.93972 / 2.82454 V | 12.12 mV | 2.89667 / 2.78314 V | 11.94 mV |
| 19 | 2.93535 / 2.82076 V | 12.09 mV | 2.95186 / 2.83669 V | 12.15 mV | 2.90858 / 2.79505 V | 11.92 mV |
| 20 | 2.94739 / 2.83280 V | 12.04 mV | 2.96398 / 2.84880 V | 12.12 mV | 2.92058 / 2.80705 V | 12.00 mV |
| 21 | 2.95948 / 2.84489 V | 12.09 mV | 2.97613 / 2.86095 V | 12.15 mV | 2.93249 / 2.81897 V | 11.92 mV |
| 22 | 2.97153 / 2.85694 V | 12.05 mV | 2.98824 / 2.87306 V | 12.12 mV | 2.94443 / 2.83091 V | 11.94 mV |
| 23 | 2.98362 / 2.86903 V | 12.09 mV | 3.00039 / 2.88521 V | 12.15 mV | 2.95635 / 2.84282 V | 11.92 mV |
| 24 | 2.99569 / 2.88109 V | 12.06 mV | 3.01253 / 2.89735 V | 12.14 mV | 2.96844 / 2.85491 V | 12.09 mV |
| 25 | 3.00778 / 2.89318 V | 12.09 mV | 3.02468 / 2.90950 V | 12.15 mV | 2.98035 / 2.86684 V | 11.92 mV |
| 26 | 3.01983 / 2.90526 V | 12.05 mV | 3.03679 / 2.92163 V | 12.12 mV | 2.99229 / 2.87877 V | 11.94 mV |
| 27 | 3.03192 / 2.91733 V | 12.09 mV | 3.04894 / 2.93376 V | 12.15 mV | 3.00421 / 2.89068 V | 11.92 mV |
| 28 | 3.04396 / 2.92937 V | 12.04 mV | 3.06106 / 2.94588 V | 12.12 mV | 3.01620 / 2.90268 V | 12.00 mV |
| 29 | 3.05605 / 2.94146 V | 12.09 mV | 3.07320 / 2.95802 V | 12.15 mV | 3.02812 / 2.91460 V | 11.92 mV |
| 30 | 3.06810 / 2.95351 V | 12.05 mV | 3.08532 / 2.97016 V | 12.12 mV | 3.04006 / 2.92653 V | 11.94 mV |
| 31 | 3.08019 / 2.96560 V | 12.09 mV | 3.09747 / 2.98230 V | 12.15 mV | 3.05198 / 2.93845 V | 11.92 mV |

| corner | largest step | smallest step | code nearest 2.90 V |
|---|---|---|---|
| tt | 12.13 mV at code 16 | 12.04 mV at code 28 | 16, rising at 2.89912 V |
| slow_cold | 12.20 mV at code 16 | 12.12 mV at code 4 | 15, rising at 2.90325 V |
| fast_hot | 12.22 mV at code 16 | 11.92 mV at code 1 | 18, rising at 2.89667 V |

Every step lies between 11.9 and 12.3 mV, under the 14 mV bound of DR9, and the model's hysteresis is 114.6 mV at tt, 115.1 to 115.2 mV at slow_cold and 113.5 mV at fast_hot. Every trip lies within 0.06 mV of the record made on commit 54dc0b2 (tt there under `maxord=2`).

### Search on a drifting rail

The engine runs in `d_cosim` as in the `engine` bench, with the straps at code 0 and the model at tt. The rail is held for power-up and reset and then moves in a straight line from its start to its end value between the start edge at 20 us and 132 us, the end of the search and its check.

| rail | start | end | code found | `fail` | code on a held 2.90 V rail |
|---|---|---|---|---|---|
| held | 2.900 V | 2.900 V | 15 | 0 | 15 |
| rising 40 mV | 2.880 V | 2.920 V | 15 | 1 | 15 |
| falling 40 mV | 2.920 V | 2.880 V | 16 | 1 | 15 |
| rising 10 mV | 2.895 V | 2.905 V | 15 | 0 | 15 |
| falling 10 mV | 2.905 V | 2.895 V | 15 | 0 | 15 |

A drift of 10 mV over the search leaves the code unchanged. With 40 mV the check catches the drift both ways. On the rising rail the code found is right, but code 17 reads high in the last check, at 2.9196 V. On the falling rail the search keeps bit 4 at 2.9146 V, rejects every lower bit and ends on 16, and code 15 then reads low in the first check, at 2.8861 V. Neither part is burned with a wrong code without `fail`.
