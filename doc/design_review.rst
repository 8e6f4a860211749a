Design review
=============

The plan was reviewed by reading before any circuit was drawn. Each row below
is a failing case that the review showed, with the fix that the design
carries and the test or run that covers it. Rows R1 to R4 come from a second
reading of the plan and the specification. Rows F1 to F6 are faults that
running the first cut against cases outside its benches showed, and rows C1
to C4 come from the review of the changed plan that fixes F1, F3 and F4,
made by reading and by short DC and transient runs of the changed core before
it was built. The status of each cover is kept in the README's results table
and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With 16 and 64 units and a plain mirror, the untrimmed trip sigma is
       near 38 mV against a 30 mV limit. The HBT term alone is 30 mV, and a
       1.3 % mirror error adds 23 mV because it also moves the current in R2.
     - serious
     - Q1 and Q2 are 128 and 32 single npn13G2 instances, each its own
       mismatch draw. The mirror has 200 kohm of rppd source degeneration
       and 64 um2 of gate. VB* is set near 1.03 V by R2/R1 for a flat
       temperature curve.
     - ``trip_sigma`` row (30 samples at tt). Core operating point and a
       run with one mirror device widened by 1 %, both in the design notes.
   * - DR2
     - A trim code on the core supply defaults to code 31 when VDDC is
       absent, so a 3.0 V rail never releases ``rst_n`` and a sequencer that
       waits for the release deadlocks.
     - serious
     - The mission code comes from rail-level ``trim`` pins. ``scode`` and
       ``force`` pass through level shifters, and the divider takes
       ``scode_hv`` only while ``force_hv`` is high. Every shifter output is
       also gated by ``test_en`` (see R1).
     - ``ramp``, ``cycle`` and ``startup`` rows with VDDC at 0 V at every
       corner. A run that removes VDDC while ``force`` is high, in the
       design notes.
   * - DR3
     - Core errors are PTAT and the divider trim is not, so a mismatched
       part drifts after trim: a -3 sigma part of the first plan reached
       2.852 V at 125 C.
     - serious
     - No trim of R2 is possible with a divider code. The lower sigma of DR1
       leaves a 3 sigma residual near 22 mV, which the trimmed-trip budget
       carries.
     - ``trip_trimmed`` and ``trip_drift`` rows on nominal devices. The
       trimmed trip over the 30 mismatch seeds is the recorded make target
       ``make mismatch``, in the design notes (Mismatch (DR3)): every sample
       trimmed, every reading between 2.875 and 2.913 V, and 8 samples above
       the 15 mV stretch drift.
   * - DR4
     - A detector that leaves its off state through displacement current
       gets 0.33 nA on a 1 ms ramp, so ``rst_n`` may stay low for good on a
       slow power-up while the ramp rows still pass.
     - serious
     - The supply detector has no zero-current state. Its release rests on
       a static bias.
     - ``cycle`` bench: 10 us and 1 ms power-ups and a dip to 1.0 V, with
       ``release_us`` as the worst of the three (``function`` and
       ``startup`` rows).
   * - DR5
     - A search that rejects every bit ends at code 0 without comparing it,
       and a search that keeps every bit ends at 31, and both report
       success.
     - minor
     - After the search the engine checks that ``flag`` is high at the final
       code and low at the next code up, and sets ``fail`` otherwise. A
       result at code 31 has no next code and fails.
     - The engine's Icarus test (``make rtl-test``) sweeps the trip offset
       from -250 to +250 mV in 1 mV steps and checks the code and ``fail``
       at each, +-200 and +-170 mV included. The ngspice block deck
       (``make block BLOCK=trim_engine``) runs the four cases, and the
       ``engine`` bench searches the macro's model with its trip offset
       from -200 to +200 mV (``engine_bench``).
   * - DR6
     - 20 mVpp of ripple at 100 kHz slews 6.3 mV/us, so with about 1 us of
       delay near balance the measured trip moves by up to +-10 mV.
     - minor
     - The trip is the instantaneous rail at the ``rst_n`` crossing of half
       the rail, and the trimmed-trip budget carries +-10 mV of ripple.
     - ``trip`` bench, and the pair of tt runs with and without ripple
       (design notes, Records of the second cut).
   * - DR7
     - A PMOS switch low in the string gains about 0.5 V of threshold from
       body effect and reaches about 28 kohm when slow and cold, which drops
       the hysteresis to about 80 mV.
     - minor
     - Every switched segment sits at the top of the string, above the
       ``casc`` tap.
     - ``hysteresis`` row at slow_cold.
   * - DR8
     - The engine's reset and the macro's output were both ``rst_n``, and
       the search signal left its shifter as an unexplained ``force_n``.
     - minor
     - The engine's reset is ``reset_n`` and the rail-side search signal is
       ``force_hv``, active high.
     - ``function_tt`` row (system bench).
   * - DR9
     - At the 15 to 16 carry four switches close and one opens, so a 0.8
       kohm switch makes that step 17 mV.
     - minor
     - Every closed switch is an sg13_hv_pmos of W/L 44 at the top of the
       string.
     - Code sweep at tt with the largest step under 14 mV (design notes,
       Records of the second cut), repeated on the drawn divider of commit
       b1fe17a (largest step 12.40 mV, design notes, Drawn leaves).
   * - R1
     - With the rail up and ``rst_n`` released, the sequencer raises VDDC.
       The engine's flops start in random states and the test clock may be
       absent, so ``force`` can come up high, hold ``rst_n`` low and make the
       sequencer drop VDDC again, over and over.
     - serious
     - A rail-level ``test_en`` pin, tied low in mission, gates all six
       level shifters, so neither ``force_hv`` nor ``scode_hv`` can leave
       its low state in mission whatever the engine does.
     - ``cycle`` bench: VDDC is raised after the last release with
       ``force`` high and ``rst_n`` must stay high.
   * - R2
     - A part whose untrimmed trip is above 2.90 V never releases ``rst_n``
       at the 2.90 V trimming rail, so a sequencer that raises VDDC only
       after release never starts the engine. A part below releases, but
       the search then pulls ``rst_n`` low and the sequencer removes VDDC.
     - serious
     - The README's integration section states that VDDC, ``clk``,
       ``reset_n`` and ``test_en`` must be supplied by the tester
       independently of ``rst_n`` throughout a search.
     - ``system`` bench, which keeps VDDC and the clock up throughout and
       drives ``test_en`` from the tester (``function_tt``).
   * - R3
     - The slow_cold lockout step starts from 3.0 V. From 3.6 V the base
       starts further above balance, and Q1's collectors have further to
       fall, which can add about 0.6 us.
     - minor
     - The lockout bench steps from the corner's rail and from 3.6 V and
       reports the longer delay.
     - ``lockout_delay`` row at every corner.
   * - R4
     - The trimmed-trip row read each process at one temperature only, so
       slow silicon at 125 C could sit below 2.86 V while the row passed.
     - serious
     - ``trim.rise_v`` is the reading farthest from 2.90 V among the
       corner's own temperature and -40, 27 and 125 C.
     - ``trip_trimmed`` row at every corner.
   * - F1
     - On a 10 ms power-up to 3.3 V at tt, ``rst_n`` rises at 2.8895 V, falls
       0.34 us later and rises again. ``hyst_n`` moves the base 20 mV within
       0.15 us, Q2 answers ahead of the mirror, and ``cmp`` swings 0.25 V the
       wrong way through the first stage's threshold. The same happens at
       0.5 mV/us and at 1 mV/us with 40 mVpp of 1 MHz ripple.
     - serious
     - A latch between the Schmitt inverter and ``decision`` opens only while
       ``lock`` agrees with a copy of itself delayed about 0.8 us by a starved
       inverter, a 30 fF MIM capacitor and a Schmitt inverter, and it is
       cleared to lockout while ``valid`` is low. ``valid`` and ``force`` act
       on ``lock`` directly. The window on ``cmp`` is removed, and ``hyst_n``
       is starved at about 0.1 uA, so the base settles inside the hold.
       The swing came from ``casc``, which MSH's edge stepped along with the
       base, so the cascodes drew the charge for Q1's collectors from
       ``cmp``. The divider filters ``casc``: with 1 pF on the tap from
       commit 0e439dd, and through 517 kohm of rppd into 0.3 pF from commit
       b1fe17a.
     - ``cycle`` bench at every corner: the ``edges.py`` count of every
       ``rst_n`` edge on the first sequence, a 10 ms power-up, a fall and
       rise at 0.5 mV/us and a fall and rise at 1 mV/us with 40 mVpp of
       1 MHz ripple (``function`` row).
   * - F2
     - A mismatch draw depends on the instance order. The search deck placed
       the engine's kit buffers ahead of the macro and the trip deck did not,
       so a mismatch run trimmed one draw and measured another (2.9475 V at
       27 C on one sample).
     - serious
     - The search and every trip run share one device text, engine buffers
       included, and differ only in sources and plain resistors. Each trip
       temperature runs as its own deck, because the co-simulation lasts one
       transient.
     - ``tests/test_trim_draws.py``: one seed gives equal core nodes through
       both decks' devices, and a reordered netlist gives other ones.
   * - F3
     - One of the two check codes always lies within half an LSB of the rail,
       where the core does not resolve in 64 us, so about one good part in
       six to eight set ``fail``.
     - serious
     - Codes 0 and 31 fail at once. Otherwise ``flag`` must be high at c-1 and
       low at c+2, both at least one LSB from the rail, with c = 30 checked
       at 29 only (see C4). Every wait is 16 us.
     - ``make rtl-test``: a comparator that is random, late or chattering
       within 2 mV of the search trip, swept from -170 to +170 mV, plus the
       saturated ends, stuck flags and the DR5 cases. ``make block
       BLOCK=trim_engine`` in ngspice.
   * - F4
     - The core gives 1.7 nA per mV at the base, so the rising trip read 2.887
       V at 0.1 mV/us, 2.893 V at 1 mV/us and 2.902 V with ripple, and the
       trimmed trip sat 8 to 21 mV above 2.90 V.
     - serious
     - The core current is tripled (R1 12 kohm, RS1 and RS2 66 kohm), R2/R1
       is re-centred to 5.81 for the flattest trip over the corners (see C1,
       C2), and the divider above the base is raised 0.8 % to put code 16
       back at 2.90 V. The supply current rises to 13.1 uA.
     - Ramp pairs at 0.1 and 1 mV/us in the design notes, ``trim`` bench
       (``trip_trimmed``), ``idle`` bench (``supply_current``).
   * - F5
     - The hysteresis read 104 mV at 0.1 mV/us against 127 mV on the bench
       ramp, so the 120 mV centre rested on a ramp artefact.
     - minor
     - R_h is raised 15 %, which centres the slow-ramp hysteresis on 120 mV.
     - Slow-ramp hysteresis at every corner in the design notes,
       ``hysteresis`` row.
   * - F6
     - At slow_cold with VDDC at 0 V, the slow fall and rise stopped with
       "timestep too small" at ``xdown.in_n``, which floats while both
       inverters of ``level_down`` are off.
     - minor
     - ``level_down`` takes the rail and holds ``in_n`` and ``out`` low with
       two 0.5u/40u NMOS whose gates are on VDD, which draw under 1 uA of
       VDDC when it is up.
     - ``cycle`` bench at slow_cold, whose slow fall and rise run with VDDC
       at 0 V.
   * - C1
     - With three times the core current and R2/R1 kept, VB*'s zero-slope
       point moves and the base current grows from 5.5 to 21.8 nA over -40
       to 125 C, so the trip drifts 47 to 52 mV at tt and the trimmed trip
       reaches about -47 mV at slow_cold.
     - serious
     - R2/R1 lowered from 6.25 to 5.81, chosen with DC balance sweeps of the
       core behind the divider at -40, 27 and 125 C at the three process
       corners, which left -3.9, +16.9 and -16.7 mV of drift at tt, ss and
       ff.
     - ``trim`` bench (``trip_trimmed``, ``trip_drift``) at every corner.
   * - C2
     - With R1 of 4 units, one R2 unit moves R2/R1 by 4 %, about 27 mV of
       drift at the rail, so the re-centred ratio falls between unit steps.
     - minor
     - R1 and R2 are 16 and 93 units of 1 um by 2.875 um, so one unit moves
       the ratio by about 1 %.
     - As C1.
   * - C3
     - A hold of up to 3 us after a release delays a lockout that comes
       right after it: about 4.3 us at slow_cold against the 2 us row, and
       the ``lockout`` bench stepped only from a settled release.
     - serious
     - The hold is about 0.8 us after a release and ``hyst_n`` settles
       inside it.
     - ``lockout`` bench: a third step 0.2 us after a release on a 1 mV/us
       rise, at every corner (``lockout_delay``).
   * - C4
     - For c = 30 the upper check code 31 lies 0 to 12 mV above the rail,
       which brings back F3 for those parts.
     - minor
     - c = 30 is checked at 29 only. Code 31 was compared and rejected by the
       search's own last trial.
     - ``make rtl-test`` at -170 mV with the undecided comparator.
   * - W1
     - The second core of the overvoltage window doubles the cost of every
       whole-macro run, and the sign-off run already took 67 minutes on 8
       cores with ``cycle`` at 29 and ``lockout`` at 19 minutes a corner.
     - serious
     - One deck for each event with a step limit matched to it, the
       ``lockout`` step after a release set off by ``rst_n`` inside one
       transient, and the events of the old ``cycle`` bench split into
       ``cycle``, ``brownout``, ``powerup``, ``fallrise`` and ``ripple``.
     - The bench table of the README from the clean-clone run, and
       ``ci_time`` in ``signoff/pending`` until the run meets 30 minutes on
       8 cores and 200 CPU minutes. With the window built, each point of a
       macro deck costs about twice as much whether ``ov_en`` is high or low
       (design notes, Overvoltage window, Run time of the window), and a
       clean-clone run of commit 7291ee8 was stopped after 25 minutes, when
       each ``trip`` sample had run 23 minutes without finishing. Since
       then the benches whose rows are not about the power-up start from an
       operating point, the solver runs with trtol=3 and the core's netlist
       has no shorted dummies: the clean-clone run of commit 93c32da ran its
       ``trip`` samples in 3.2 to 5.4 minutes each and the macro's rows that
       it accepted in 63 minutes on 8 cores (design notes, Shorter runs with
       the window; README, Run time).
   * - W2
     - An overvoltage ratio taken from the first plan's VB* puts code 16
       near 3.32 V and saturates the search at code 31 on many parts.
     - serious
     - The ratio at code 16 is 3.384, from the built divider and the
       measured VB*. ``divider_ov`` lengthens RTOP so that its code-16 ratio
       is the lockout divider's times 3.50/2.90 (3.3893 against 2.8082 at
       3.50 V and tt, schematic).
     - The ``ovtrip`` design run at tt (every leaf extracted): code 16
       rises at 3.5063 V, 6 mV from 3.50 V. Operating points of the
       schematic ``divider_ov`` at 3.50 V and tt over every code, scaled to
       that trip, put code 0 at 3.312 V and code 31 at 3.689 V, with steps
       of 11.72 to 12.38 mV (design notes, Overvoltage window). The code
       sweep of the second channel on the macro, every leaf extracted
       (``signoff sim benches/runs/design.toml codesweep_ov --corner tt``,
       the ``make runs`` record, on the tree of commit f413449 under its
       solver options with KLU), read steps of 11.73 to 12.20 mV over every
       code, scaled to code 16 at 3.50 V, which puts code 0 at 3.306 V and
       code 31 at 3.681 V; an earlier run of it had stopped with "timestep
       too small" at code 25. Code 16 itself is covered by the ``ovtrip``
       bench of the sign-off run (README, Overvoltage window results).
   * - W3
     - Drawn leaves joined by ideal nets would leave the routes between
       blocks out of every row, and would bring back the picosecond node of
       a 1 kohm strap into a bare gate.
     - minor
     - The loads on the nets between blocks and the 20 fF port loads of the
       top level stay as estimates until the top cell is drawn, and the
       models configuration gives every drawn leaf its layout.
     - Every row of ``signoff/ouray_trip.toml`` on the extracted leaves, and
       the ``system`` bench, whose tester straps close on the drawn divider.
   * - W4
     - The divider's segments are not whole numbers of one unit, and a
       ratio row on a capacitance-only extraction reads the schematic's
       ratio whatever the placement.
     - minor
     - The fractional parts are stub resistors at the row's centre, named
       in the layout script as the exception to the one-unit rule, and the
       divider's own row is the settling of ``base`` after a rail step.
     - ``layout/centroids.py`` in ``make rules`` with
       ``tests/test_centroids.py``, the code sweep on the drawn divider in
       the design notes, and the ``divider_settling`` row (met from commit
       b1fe17a, 0.428 to 0.490 us in its clean-clone run).
   * - RV1
     - A 10 ms power-up at tt with a 5 us step limit stopped the solver at
       2.37 ms, with the rail at 0.78 V, while the Schmitt inverter flipped
       slowly in subthreshold as ``sense`` rose.
     - minor
     - MPU holds ``sense`` at the rail while ``valid`` is low, so the
       Schmitt inverter rests in its lockout state through a power-up.
     - ``powerup`` bench with a 5 us step limit at every corner
       (``function_power_up_10ms``).
   * - RV2
     - The output stage's dead-core case was a listed miss, and the core's
       pull-down on ``cmp`` below VB* had never been measured.
     - minor
     - Measured at the rail where ``valid`` releases and with a dead core at
       fast_hot. The default sink is five 0.5u/2u devices in series, ten
       times the current that a dead core's mirror sends into ``cmp``.
     - ``cmpcurrents`` record in the design notes, and the dead-core case
       of ``make block BLOCK=output_stage``.
   * - RV3
     - The solver option string stood in seven or eight places.
     - minor
     - It stands once, in ``spice/options.spice``, which every
       configuration, deck and test includes. Decks with XSPICE bridges
       raise ``maxord`` themselves, with the reason.
     - ``grep`` of the repository.
   * - RV4
     - Design notes named changes by when and by what made them.
     - minor
     - Every note names its commit and reads as failure, cause, fix and run.
     - The design notes.
   * - RV5
     - The documents omitted VDDC's static current in both ``level_down``
       shifters, and shipped the model's defaults of an earlier circuit.
     - minor
     - The documents state both.
     - The README and the datasheet.
