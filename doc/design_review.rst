Design review
=============

The plan was read by reviewers who had no part in it. Each finding below has
its failing case, the fix that the design carries, and the test or run that
covers it. A finding marked *to come* has its test in a part that is not built
yet. Findings R2 come from a second reading of the plan, findings R3 from a
review of the first whole sign-off run of the schematic, findings CR from a
review of the plan beyond the specification (cascade mode, CI cost, drawn
core) and findings R4 from a review of the signed-off specification. The
cascade mode is the project's own later work, so its findings wait for it and
not in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 20 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR1
     - serious
     - Summing noise from bin 0 counts DC and offset as noise: 8 mV of offset
       reads 34.6 dB instead of about 60.5 dB.
     - Noise is summed from bin 4 upward.
     - SNDR measurement test: a sine with 8 mV added reads within 0.1 dB of
       the same sine without it (``tests/test_sndr.py``).
     - covered
   * - DR2
     - serious
     - Comparing two-period peaks of a chaotic loop fails a perfect model at
       about half the corners.
     - The model's integrators replay the transistors' own DOUT on the same
       input samples, from the same start state, noise off.
     - Agreement bench: under 2% change for 0.5 mV offset or another seed,
       about 10% for a 10% error planted in a1. ``tests/test_model.py`` runs
       these on the model with its own noisy record standing in for the
       transistors, over the bench's window (start at cycle 40, 80 cycles):
       0.56% for 0.5 mV, 0.12% for another seed, 10.0% for a1 10% off. Over
       320 cycles after 100 the -0.5 mV case moves 4.2%, a listed miss.
     - covered, one listed miss
   * - DR3
     - moderate
     - Swing over two periods after start-up reads about 12% below the
       long-run peak.
     - Four signal periods after 100 start-up cycles; the model prints its
       long-run peaks too.
     - swing bench record length (100 + 320 cycles); model long-run peaks to
       come.
     - covered; the model bench prints int1_peak_v and int2_peak_v of a
       65536-cycle run
   * - DR4
     - serious
     - Slew as the largest dV/dt reads the feedthrough jump (1540 V/us for a
       69 V/us OTA).
     - Slew is the signed 20% to 80% slope after the jump.
     - int1 bench slew figure; fault that halves OTA1's tail width must fail
       int1_slew.
     - slew covered; the fault is a listed miss, because the half-width tail
       still slews 114 V/us at ss_hot (R3-2)
   * - DR5
     - serious
     - The slew budget ignored the jump, so the transferred fraction falls
       with step size and HD3 rises.
     - Slew budget 200 V/us at the worst corner, tail at least 0.28 mA;
       transfer fractions printed at four step sizes.
     - int1 bench transfer fractions at every corner; the transfer bench prints
       fraction_error, the largest difference of the model's fractions from
       its own int1 run, held to 1e-3 by the model_transfer row.
     - covered
   * - DR6
     - serious
     - The switch resistance in series with Cs1 lowers the settling pole of a
       step: 110 MHz of OTA with 1 kOhm gives 72 MHz.
     - The pole row is the P2 loop-gain crossover; switch path at most
       500 Ohm at the worst corner; OTA1 about 0.8 mA.
     - int1 bench pole_mhz and rc_mhz at every corner.
     - covered
   * - DR7
     - serious
     - With IREF fixed, ss at 85 C and 3.0 V is the slowest corner and no CI
       corner covered it; the fastest clocks (ff, -20 C, 3.6 V) shrink the
       non-overlap.
     - Corner ss_hot is locked; the clock generator is checked at
       ff, -20 C, 3.6 V.
     - Every row at ss_hot in CI; every block testbench at the crossings,
       recorded with the runs.
     - covered
   * - DR8
     - moderate
     - Phase margin from a step's overshoot reads 56 deg where the loop gain
       gives 64.7 deg; P1 with feedback factor 0.9 was unchecked.
     - Phase margin from the loop gain by AC after a transient-set operating
       point, in P2 and in P1.
     - int1 bench pm_deg, pm_p1_deg, cm_pm_deg, cm_pm_p1_deg at every corner.
     - covered
   * - DR9
     - moderate
     - DC gain from summing-node changes in a transient lies inside
       ngspice's Newton tolerance.
     - DC gain by AC, vout/vsum at 100 Hz, after the transient-set operating
       point.
     - int1 bench gain_db; agreement within 0.5 dB between reltol 1e-4 and
       1e-6 in one recorded run.
     - covered: the integrator testbench agrees within 0.0001 dB at 2e-5,
       and OTA1 alone at 1e-6 lies 0.03 dB from its figure at 1e-4 (R3-6)
   * - DR10
     - moderate
     - DOUT and CLK swing to VDD but the decimator's cells are 1.2 V
       thin-oxide parts.
     - VDDD port and sg13_hv level shifters for DOUT and CLKO; the decimator
       samples DOUT on CLKO's falling edge.
     - lshift bench into a kit flip-flop at every corner: thin-gate peak,
       setup and hold margins, capture errors.
     - covered
   * - DR11
     - serious
     - A single-tone SNDR scatters by 1.7 dB around the model_sndr row.
     - SNDR is the mean over eight coherent tones, peak over amplitude; the
       model prints its ideal-parameter figure.
     - Model bench ideal-parameter figure (sndr_ideal_db) at every corner;
       spread over seeds under 0.1 dB in ``tests/test_model.py``, which reads
       0.45 dB for seeds 1 to 4 at -4 dBFS with kT/C noise at 27 C, because
       the noise reorders the loop's chaotic quantization noise.
     - ideal figure covered; the spread is a listed miss
   * - R2-1
     - serious
     - OTA2 in P1 has no sampling capacitor on its summing node, so its loop
       is about three times faster than in P2 and its margin can fall to
       25 to 38 deg unseen.
     - The int2 bench measures the differential and common-mode loop gain in
       P1 as well, with OTA2's real hold load.
     - int2 bench pm_p1_deg and cm_pm_p1_deg, held to 45 deg at every corner
       by the project's own rows (int1's P1 margins too), and run at the
       crossings. The lowest P1 margins are 70 deg (OTA2) and 75 deg (OTA1).
     - covered
   * - R3-1
     - serious
     - The README's table of results was a placeholder.
     - The table is written by ``measure.results`` from the values of a whole
       ``signoff run`` and names that run and the netlist of each figure.
     - README table of results, from the run it names.
     - covered
   * - R3-2
     - serious
     - The only circuit fault, OTA1's tail at half width, cannot fail the
       slew row of a design with twice that slew, so no circuit fault was
       caught.
     - The half-tail fault stays as a listed miss. A second fault types the
       bias block's cascode resistor XRP at a tenth of its length, so VBPC
       sits about 58 mV below VBP. (Until int1 was drawn it wired OTA1's
       PMOS cascode gates to VBP in the schematic, which no longer reaches
       the testbenches once int1_ota is simulated from its layout.)
     - ``bias_resistor`` fault: OTA1's gain on the extracted int1 falls to
       51.0 to 52.9 dB at the four corners (int1 testbench), so it fails
       ota1_gain.
     - covered
   * - R3-3
     - moderate
     - The gain error was taken against the difference measured at the input
       pins, not against the applied 1.0 V.
     - The decoded difference is compared with the applied 1.0 V. The pin
       difference and the error against it are printed beside it.
     - dcgain gain_error_pct; a measurement test whose pins read 2% low.
     - covered
   * - R3-4
     - serious
     - No testbench shows that the loop recovers after an input beyond full
       scale, where a second-order loop can hold its integrators at the OTA
       limits.
     - A short whole-modulator testbench: 40 cycles at 1.02 V, then -0.5 V,
       recovery within 200 cycles.
     - overload testbench and the project's row overload_recovery, 122 to
       128 cycles at all four corners with int1 extracted (CI run on commit
       ecc3e32); since then the row is held at tt and ss_cold, where the OTAs
       have the least headroom, because each run takes 15 minutes. The decoded value is the
       sinc2 of 40 averaged over 40 cycles (the decimator's sinc3), because
       a single sinc2 at ff_hot keeps up to 5.8 mV of ripple and static
       error at -0.5 V long after recovery.
     - covered
   * - R3-5
     - moderate
     - The whole-modulator and offset testbenches had not run at the
       crossings.
     - Run each once at the four crossings and record the figures.
     - ``doc/runs/crossings.md``: every row holds; one offset sample that
       stopped on a time step was mended by gear integration
     - covered
   * - R3-6
     - moderate
     - DR9's tolerance comparison stopped at reltol 2e-5, because the
       integrator testbench's operating point fails at 1e-6.
     - Compare on OTA1 alone in a DC feedback servo at reltol 1e-6 against
       the int1 testbench's AC figure.
     - ``doc/runs/dr9-reltol.md``: 76.528 dB at 1e-6 against 76.557 dB,
       tt, schematic
     - covered
   * - R4-1
     - moderate
     - The transistors' gain error reads +0.30% at tt and +0.67% at ff_hot,
       the model's -0.01% at every corner, so the model misses what sets it.
     - A fit of x1 on a DC record finds the cause: after each phase 2, x1
       moves back against the DAC's step by 0.7 mV (tt) to 1.4 mV (ff_hot).
       The int1 testbench measures it as kick_mv, and the model adds it to
       x1 at the start of every phase 1.
     - ``doc/runs/gain-error.md``; the int1 testbench's kick_mv and the
       model's gain_error_pct at every corner; model tests of the kick's gain
       error and of transfer fractions that do not see it.
     - covered
   * - R4-2
     - serious
     - CI costs about 30,000 s of simulator time and 75 to 85 minutes on 8
       cores, so a 2-core machine cannot land a change.
     - The integrator and offset testbenches run each analysis once from an
       operating point; the whole-modulator records start measuring after 20
       cycles and run at reltol 2e-3, checked against reltol 1e-5 on a DC
       record; int1 is extracted with its parallel fingers merged; the model
       runs in Verilator; the clock drivers lose their cross-coupled pairs.
     - ``doc/runs/ci-time.md``: the run-time table of a whole CI run before
       and after, with the sum against the 10,000 s budget: 8326 s and
       1276 s of wall time on 8 cores in the CI run on 4842c83.
     - covered
   * - R4-3
     - moderate
     - On a fresh machine ``make run`` and ``make test`` assume the Python
       packages are installed; only ``.ci/run`` installs them.
     - Every make target that runs Python depends on ``build/.deps``, which
       installs ``requirements.txt`` quietly once for each change of the list.
     - ``make run`` and ``make test`` in a clean clone; ``.ci/run`` calls
       ``make test``.
     - covered
   * - R4-4
     - moderate
     - The model runs OTA2 with an ideal slew rate and switch time constant.
     - The int2 testbench gives both by the int1 testbench's method, the int3
       testbench gives int3's and int4's, and the model settles stage 2 as it
       settles stage 1.
     - int2 testbench slew and rc figures, int3 testbench int3 and int4 slew
       and rc figures, the model's parameters, the stage-two tests in
       ``tests/test_cascade.py``.
     - covered
   * - R4-5
     - serious
     - The whole-modulator records sat at their 45-minute time-out, and a
       clean-clone run beside two more simulator runs ended SIGNOFF ERROR.
     - Each record is made cheaper (a 20-cycle start-up, reltol 2e-3); no
       time-out is raised.
     - The run times of the final CI run in ``doc/runs/ci-time.md``, each
       against a third of its time-out.
     - covered: in the CI run on 4842c83 the longest run, the ramp record,
       took 647 s of its 45-minute time-out (``doc/runs/ci-time.md``)
   * - R4-6
     - serious
     - ``make run`` ran a 422-cycle extracted record that did not finish
       inside its time-out on a busy machine, so a newcomer saw nothing.
     - ``make run`` simulates one signal period after 20 start-up cycles
       (``bench/sine.spice`` through ``bench/run.toml``) and plots it.
     - ``make run`` in a clean clone, timed in the README.
     - covered
   * - CR1
     - serious
     - A sinc3's 500 kHz words alias the cascade's fourth-order noise into
       the band (66.8 dB in words against 96.3 dB in the bitstream).
     - A sinc4 in cascade mode with registers widened, and a row on the SNDR
       of the words.
     - The cascade's word-SNDR row and a self-checking decimator testbench in
       cascade mode.
     - to come with the cascade mode
   * - CR2
     - serious
     - MODE swings to VDD and is asynchronous to CLKO, so it would drive the
       decimator's 1.2 V cells and its select could go metastable.
     - MODE through a fourth level shifter and two flip-flops on CLKO's
       falling edge; the reset test includes MODE.
     - The level-shifter testbench with the MODE copy at every corner, the
       reset test and the flow's timing.
     - to come with the cascade mode
   * - CR3
     - serious
     - With g = 1/4 stage 2's input peaks above its full scale and x3 and x4
       reach 1.3 to 1.5 V over a long run, which a four-period transistor
       record does not show.
     - g = 1/8, a3 = 0.2, c4 = 0.6, a4 = 0.24; x3 and x4 as a long-run model
       figure with the comparator's measured offset and hysteresis.
     - The model's long-run x3 and x4 row and stage 2's transistor swing at
       every corner.
     - partly covered: the model testbench's cascade_x3_peak_v and
       cascade_x4_peak_v rows at every corner (0.46 and 0.40 V at tt), and the
       ``cascade_whole`` transistor record at tt (0.46 and 0.25 V at +-0.6 V);
       the transistor swing at the other corners comes with the cascade's
       corners
   * - CR4
     - serious
     - Three flagged words after a MODE change leave no time for the
       synchronizer, the combiner and stage 2's wake-up.
     - Flag ceil((span - 1 + L) / 40) words with L from stage 2's wake-up
       measured on transistors; the mode bench puts the edge one cycle
       before a word boundary.
     - A mode-change testbench on the model and the RTL, and stage 2's
       wake-up time on transistors.
     - partly covered: the ``cascade_whole`` record measures stage 2's
       wake-up from MODE rising, 284 ns (6 cycles) at tt; the mode-change
       testbench comes with the logic
   * - CR5
     - serious
     - The model alone would use about half of the CI budget, doubled by a
       fault that reruns it at every corner.
     - Budgets from timed runs; the fault on a short testbench (``transfer``)
       and the sweep on one that carries none (``model``); the single-loop
       figures from the cascade's v1 stream where stage 1 is the same.
     - ``doc/runs/ci-time.md``'s table of each testbench's and fault's time.
     - covered: the model runs in Verilator, about 15 times faster than in
       Icarus, and the ``model`` testbench sweeps the cascade after the single
       loop on the same block testbench runs, so stage 1's testbenches run
       once a corner; the stage-2 fault is judged on the short ``int3``
       testbench
