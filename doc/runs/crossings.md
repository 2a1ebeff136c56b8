# Block testbenches at the crossings

Each block's shortest testbench was run once, outside CI, at the crossings
that the specification's ranges allow, on the schematic. The crossings are
corners of `doc/runs/crossings.toml`, added to the locked ones:

| Crossing | Process | Supply | Temperature | Passives | VDDD |
| --- | --- | --- | --- | --- | --- |
| ff_hot_low | ff | 3.0 V | 85 C | bcs | 1.08 V |
| ff_cold_high | ff | 3.6 V | -20 C | bcs | 1.32 V |
| tt_passives_wcs | tt | 3.3 V | 27 C | wcs | 1.2 V |
| tt_passives_bcs | tt | 3.3 V | 27 C | bcs | 1.2 V |

Each was run as

    signoff sim -j 2 doc/runs/crossings.toml BENCH --corner ff_hot_low,ff_cold_high,tt_passives_wcs,tt_passives_bcs

for BENCH in int1, int2, clkgen, comparator and lshift.

| Figure | ff_hot_low | ff_cold_high | tt_passives_wcs | tt_passives_bcs |
| --- | --- | --- | --- | --- |
| int1.gain_db | 74.24 | 77.25 | 77.07 | 75.71 |
| int1.pole_mhz | 181.9 | 213.1 | 176.2 | 196.5 |
| int1.pm_deg | 81.4 | 78.9 | 83.1 | 80.6 |
| int1.cm_pm_deg | 94.2 | 93.6 | 92.1 | 93.7 |
| int1.pm_p1_deg | 78.8 | 74.7 | 80.7 | 77.6 |
| int1.cm_pm_p1_deg | 99.6 | 98.6 | 96.5 | 98.8 |
| int1.slew_v_per_us | 246.4 | 252.1 | 214.5 | 250.0 |
| int2.gain_db | 64.58 | 69.22 | 69.50 | 66.82 |
| int2.pole_mhz | 104.3 | 125.2 | 100.6 | 113.7 |
| int2.pm_deg | 93.5 | 90.0 | 93.4 | 91.9 |
| int2.cm_pm_deg | 91.3 | 90.2 | 91.1 | 90.7 |
| int2.pm_p1_deg | 70.3 | 69.8 | 70.7 | 69.9 |
| int2.cm_pm_p1_deg | 82.8 | 81.4 | 79.9 | 82.2 |
| clkgen.nonoverlap_ns | 1.750 | 1.127 | 1.510 | 1.510 |
| comparator.delay_ns | 1.60 | 1.08 | 1.44 | 1.44 |
| lshift.delay_ns | 0.610 | 0.417 | 0.561 | 0.561 |
| lshift.thin_gate_excess_v | 0.028 | 0.034 | 0.029 | 0.029 |
| lshift.capture_errors | 0 | 0 | 0 | 0 |

Every row of the specification and of the project that these testbenches
print holds at every crossing. The smallest non-overlap, 1.13 ns at ff,
-20 C, 3.6 V, is above the 0.8 ns budget. 

## Whole modulator and offset

The whole-modulator testbenches (swing, dcgain, ramp, power) and the offset
testbench were then run once at the same four crossings, on the schematic as
it stood before int1 was drawn (with its wire-load estimates), from a clone
of the project:

    signoff sim -j 3 doc/runs/crossings.toml swing dcgain ramp power --corner ff_hot_low,ff_cold_high,tt_passives_wcs,tt_passives_bcs
    signoff sim -j 3 --samples 10 doc/runs/crossings.toml offset --corner ff_hot_low,ff_cold_high,tt_passives_wcs,tt_passives_bcs

| Figure | ff_hot_low | ff_cold_high | tt_passives_wcs | tt_passives_bcs | Limit |
| --- | --- | --- | --- | --- | --- |
| swing.int1_peak_v | 0.763 | 0.746 | 0.823 | 0.752 | at most 1 V |
| swing.int2_peak_v | 0.450 | 0.411 | 0.550 | 0.415 | at most 1 V |
| dcgain.gain_error_pct | 0.103 | 0.698 | 0.307 | 0.307 | within 2 % |
| ramp.inl_pct_fs | 0.342 | 0.327 | 0.513 | 0.341 | at most 1 % FS |
| power.power_mw | 5.28 | 6.50 | 5.86 | 5.87 | at most 8 mW |
| offset.offset_mv, mean - 3 sigma to mean + 3 sigma, 10 samples | -4.26 to 5.49 | -4.39 to 5.75 | -4.19 to 5.43 | -4.20 to 5.44 | within 8 mV |

Every row holds at every crossing. The gain error is the same at both tt
crossings because the two runs gave the same bitstream over the decoded
window. The worst figures are the gain error at ff, -20 C, 3.6 V and the
swings and the transfer at tt with passives at wcs, all well inside their
limits.

In the first offset run, sample 5 at ff_cold_high stopped at 0.53 us on a
too-small time step at the bias input, with ngspice's default trapezoidal
integration. The offset testbench now integrates with gear, and the ten
samples at ff_cold_high in the table come from a second run with gear, in
which all ten ran. The other three crossings' samples are from the first
run, with the trapezoidal method. The offset bounds come from the samples'
mean and standard deviation, as the offset row states them.
