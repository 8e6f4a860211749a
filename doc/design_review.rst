Design review
=============

The plan was reviewed by reading before any circuit was drawn. Each row below
is a failing case that the review showed, with the fix that the design
carries and the test or run that covers it. Rows R1 to R4 come from a second
reading of the plan and the specification. The status of each cover is kept
in the README's results table and in ``signoff/pending``.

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
       trimmed trip over the 30 mismatch seeds is a recorded make target,
       not built yet and listed in ``signoff/pending``.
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
       (``make block BLOCK=trim_engine``) runs the four cases. The
       self-checking bench around the macro's model is not built yet and
       is listed in ``signoff/pending``.
   * - DR6
     - 20 mVpp of ripple at 100 kHz slews 6.3 mV/us, so with about 1 us of
       delay near balance the measured trip moves by up to +-10 mV.
     - minor
     - The trip is the instantaneous rail at the ``rst_n`` crossing of half
       the rail, and the trimmed-trip budget carries +-10 mV of ripple.
     - ``trip`` bench. The pair of tt runs with and without ripple is not
       recorded yet.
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
     - Code sweep at tt with the largest step under 14 mV, not built yet
       and listed in ``signoff/pending``.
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
