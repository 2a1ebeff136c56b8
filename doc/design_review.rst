Design review
=============

The plan was read by reviewers who had no part in it. Each finding below has
its failing case, the fix that the design carries, and the test or run that
covers it. A finding marked *to come* has its test in a part that is not built
yet, and the part stands in ``signoff/pending``. Findings R2 come from a second
reading of the plan, and findings R3 from a review of the first whole sign-off
run of the schematic.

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
