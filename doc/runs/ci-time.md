# Where CI's time goes

CI aims at 30 minutes on eight cores and budgets 10,000 s for the sum of every
testbench and fault run, so that a two-core machine lands a change inside its
120-minute limit. The time of a run is the spread of the modification times of
the files in its folder, from the deck or command line that signoff writes as
the run starts to the last file it writes. `python3 -m measure.runtime
build/signoff/iglisma build/signoff/int1` writes the tables below from a
sign-off run's folders. Each ngspice run uses one thread.

## After

CI's script on a clean clone of commit 8b2b6f3, beside ../shared, with an empty
HOME and CI=true, on the eight cores of the development machine on 2026-12-24
with nothing else running:

    HOME=$(mktemp -d) CI=true bash .ci/run

It exited 0 after 2952 s (49.2 minutes). `signoff/iglisma.toml` ended
`SIGNOFF OPEN` (model_sndr and the half_tail listed miss) after 2326 s of rows
and 431 s of faults, and `signoff/int1.toml` ended `SIGNOFF PASS`. The Python
install, the tests and the layout script took under four minutes together.

Configuration `iglisma`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| swing | 4 | tt 964, ss_cold 900, ss_hot 909, ff_hot 934 | 3708 |
| dcgain | 4 | tt 775, ss_cold 758, ss_hot 753, ff_hot 781 | 3067 |
| agreement | 4 | tt 451, ss_cold 451, ss_hot 390, ff_hot 544 | 1836 |
| model | 4 | tt 449, ss_cold 447, ss_hot 395, ff_hot 474 | 1765 |
| overload | 2 | tt 866, ss_cold 811 | 1677 |
| ramp | 1 | tt 1120 | 1120 |
| offset | 30 | 15 to 24 over 30 runs | 582 |
| transfer | 4 | tt 155, ss_cold 150, ss_hot 103, ff_hot 170 | 577 |
| int1 | 4 | tt 99, ss_cold 105, ss_hot 90, ff_hot 100 | 394 |
| power | 1 | tt 230 | 230 |
| clkgen | 4 | tt 49, ss_cold 51, ss_hot 45, ff_hot 52 | 196 |
| int2 | 4 | tt 41, ss_cold 46, ss_hot 31, ff_hot 47 | 164 |
| decimator_flow | 1 | tt 149 | 149 |
| comparator | 4 | tt 22, ss_cold 23, ss_hot 21, ff_hot 22 | 88 |
| lshift | 4 | tt 8, ss_cold 8, ss_hot 6, ff_hot 6 | 28 |
| decimator | 1 | tt 3 | 3 |
| all testbenches | | | 15586 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| bias_long_resistor | 4 | transfer tt 151, transfer ss_cold 214, transfer ss_hot 144, transfer ff_hot 212 | 720 |
| bias_resistor | 4 | int1 tt 119, int1 ss_cold 117, int1 ss_hot 82, int1 ff_hot 124 | 442 |
| half_tail | 4 | int1 tt 107, int1 ss_cold 124, int1 ss_hot 93, int1 ff_hot 125 | 449 |
| sinc3_narrow_integrators | 1 | decimator tt 4 | 4 |
| all faults | | | 1615 |

Configuration `int1`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| ota1 | 3 | tt 5, ss_hot 3, ff_hot 5 | 14 |
| all testbenches | | | 14 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| open_unit | 0 | none | 0 |
| all faults | | | 0 |

Sum of every testbench and fault run: 17215 s

The whole-modulator records (swing, dcgain, overload, ramp, power and the
agreement testbench's 121-cycle record, 1235 s) take 11,037 s of the 17,215 s.

## Before

`signoff run signoff/iglisma.toml` on a clone of commit 679309b, which holds
the same testbenches as the CI runs recorded earlier, on 2026-12-24. Other
simulator runs shared the machine with it, about twelve processes on eight
cores, so its runs took about 1.3 to 1.5 times as long as in a clean CI run. Its
model, transfer, agreement and decimator testbenches stopped at once on a
Python package that was not installed, so they are left out of its table, and
the three model testbenches were run again at the four corners by `signoff sim
signoff/iglisma.toml model transfer agreement -j 4` on the same clone.

Configuration `iglisma`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| swing | 4 | tt 1822, ss_cold 1786, ss_hot 1778, ff_hot 1995 | 7381 |
| dcgain | 4 | tt 1301, ss_cold 1296, ss_hot 1290, ff_hot 1390 | 5277 |
| offset | 30 | 103 to 135 over 30 runs | 3506 |
| overload | 2 | tt 1355, ss_cold 1384 | 2740 |
| int1 | 4 | tt 563, ss_cold 688, ss_hot 487, ff_hot 565 | 2302 |
| ramp | 1 | tt 1964 | 1964 |
| int2 | 4 | tt 239, ss_cold 272, ss_hot 222, ff_hot 250 | 984 |
| power | 1 | tt 613 | 613 |
| clkgen | 4 | tt 86, ss_cold 75, ss_hot 61, ff_hot 75 | 298 |
| decimator_flow | 1 | tt 184 | 184 |
| comparator | 4 | tt 30, ss_cold 40, ss_hot 30, ff_hot 39 | 138 |
| lshift | 4 | tt 10, ss_cold 8, ss_hot 11, ff_hot 11 | 40 |
| all testbenches | | | 25427 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| bias_long_resistor | 4 | transfer tt 442, transfer ss_cold 708, transfer ss_hot 584, transfer ff_hot 604 | 2338 |
| bias_resistor | 4 | int1 tt 363, int1 ss_cold 454, int1 ss_hot 553, int1 ff_hot 590 | 1960 |
| half_tail | 4 | int1 tt 323, int1 ss_cold 452, int1 ss_hot 494, int1 ff_hot 550 | 1819 |
| sinc3_narrow_integrators | 1 | decimator tt 4 | 4 |
| all faults | | | 6121 |

Configuration `iglisma`, model, transfer and agreement testbenches by `signoff sim`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| model | 4 | tt 1286, ss_cold 1394, ss_hot 1134, ff_hot 1332 | 5146 |
| agreement | 4 | tt 1136, ss_cold 1247, ss_hot 1013, ff_hot 1186 | 4582 |
| transfer | 4 | tt 669, ss_cold 789, ss_hot 553, ff_hot 790 | 2801 |
| all testbenches | | | 12529 |

Sum of every testbench and fault run: 44076 s

The clean-clone CI runs of the same testbenches took 3910 s (commit 0f5f187)
and 4484 s (commit 3bac260) of wall time; their run-time sums were not taken.

## What changed

| Testbench | Change | Time a run, before and after |
| --- | --- | --- |
| int1 | one extracted copy in place of two, one transient that holds phase 2 and then phase 1, reltol 1e-3 for the transient and 1e-4 for the operating points, each operating point started with gmin stepping | 490 to 690 s to 90 to 105 s |
| int2 | the same | 220 to 270 s to 31 to 47 s |
| offset | an operating point with CMC tied, then six clock periods, in place of 2 us from a supply ramp | 103 to 135 s to 15 to 24 s |
| range (inside model, transfer, agreement) | no operating point apart from the AC and noise analyses | 40 to 190 s to 50 to 60 s |
| swing | 20 start-up cycles in place of 100, reltol 2e-3 | 1780 to 2000 s to 900 to 960 s |
| dcgain | 20 start-up cycles in place of 60 and 40 fewer before the step, reltol 2e-3 | 1290 to 1390 s to 750 to 780 s |
| overload | 20 cycles before the overload in place of 40 and 240 after it in place of 250, reltol 2e-3 | 1360 to 1380 s to 810 to 870 s |
| ramp, power | 20 start-up cycles, power averaged over one signal period (80 cycles), reltol 2e-3 | 1960 and 610 s to 1120 and 230 s |
| model, transfer, agreement | the block testbenches above | 1130 to 1390, 550 to 790 and 1010 to 1250 s to 395 to 475, 100 to 170 and 390 to 545 s |

The integrator testbenches spent most of their time in the transient of two
extracted copies and in operating points that ran 500 Newton iterations from
zero before gmin stepping found them. The whole-modulator records cost about
1000 Newton iterations of 440 transistors a clock cycle, and 85% of the time
goes into the device evaluations, so only fewer cycles and fewer iterations
help. The tolerance of the records was chosen on a DC record at ff_hot,
fitted with `python3 -m measure.coefficients` against the same record at
reltol 1e-5 (`doc/design-notes.md`, Whole modulator).

## Figures before and after

The before figures are those of the run under Before (with the three model
testbenches from their `signoff sim` run), the after figures those of the CI
run on 8b2b6f3. int1_ota and int1_sc are extracted in both.

Before figures from `signoff run on 679309b`, after figures from `CI on 8b2b6f3`.

| Row | Figure | Limit | Corner | Before | After | Change | Unit |
|---|---|---|---|---|---|---|---|
| ota1_gain | int1.gain_db | >= 60 | tt | 76.56 | 76.56 | +0.0 % | dB |
| ota1_gain | int1.gain_db | >= 60 | ss_cold | 76.64 | 76.63 | -0.0 % | dB |
| ota1_gain | int1.gain_db | >= 60 | ss_hot | 74.79 | 74.78 | -0.0 % | dB |
| ota1_gain | int1.gain_db | >= 60 | ff_hot | 75.19 | 75.2 | +0.0 % | dB |
| ota1_gain_stretch | int1.gain_db | >= 70 | tt | 76.56 | 76.56 | +0.0 % | dB |
| ota1_gain_stretch | int1.gain_db | >= 70 | ss_cold | 76.64 | 76.63 | -0.0 % | dB |
| ota1_gain_stretch | int1.gain_db | >= 70 | ss_hot | 74.79 | 74.78 | -0.0 % | dB |
| ota1_gain_stretch | int1.gain_db | >= 70 | ff_hot | 75.19 | 75.2 | +0.0 % | dB |
| int1_pole | int1.pole_mhz | >= 80 | tt | 166.7 | 166.7 | +0.0 % | MHz |
| int1_pole | int1.pole_mhz | >= 80 | ss_cold | 167.9 | 167.9 | +0.0 % | MHz |
| int1_pole | int1.pole_mhz | >= 80 | ss_hot | 144 | 144.1 | +0.0 % | MHz |
| int1_pole | int1.pole_mhz | >= 80 | ff_hot | 162.7 | 162.8 | +0.0 % | MHz |
| int1_slew | int1.slew_v_per_us | >= 102 | tt | 200.6 | 201 | +0.2 % | V/us |
| int1_slew | int1.slew_v_per_us | >= 102 | ss_cold | 188 | 190.4 | +1.3 % | V/us |
| int1_slew | int1.slew_v_per_us | >= 102 | ss_hot | 175.4 | 177.6 | +1.2 % | V/us |
| int1_slew | int1.slew_v_per_us | >= 102 | ff_hot | 207.4 | 209.9 | +1.2 % | V/us |
| int1_switch_rc | int1.rc_mhz | >= 80 | tt | 979.1 | 977.9 | -0.1 % | MHz |
| int1_switch_rc | int1.rc_mhz | >= 80 | ss_cold | 691.1 | 689.4 | -0.3 % | MHz |
| int1_switch_rc | int1.rc_mhz | >= 80 | ss_hot | 566.4 | 565.1 | -0.2 % | MHz |
| int1_switch_rc | int1.rc_mhz | >= 80 | ff_hot | 1182 | 1181 | -0.1 % | MHz |
| int1_pm | int1.pm_deg | >= 60 | tt | 84.13 | 84.14 | +0.0 % | deg |
| int1_pm | int1.pm_deg | >= 60 | ss_cold | 87.14 | 87.16 | +0.0 % | deg |
| int1_pm | int1.pm_deg | >= 60 | ss_hot | 88.15 | 88.17 | +0.0 % | deg |
| int1_pm | int1.pm_deg | >= 60 | ff_hot | 82.5 | 82.5 | +0.0 % | deg |
| int1_cm_pm | int1.cm_pm_deg | >= 45 | tt | 92.02 | 99.77 | +8.4 % (over a tenth of the margin) | deg |
| int1_cm_pm | int1.cm_pm_deg | >= 45 | ss_cold | 91.25 | 98.16 | +7.6 % (over a tenth of the margin) | deg |
| int1_cm_pm | int1.cm_pm_deg | >= 45 | ss_hot | 91.59 | 98.64 | +7.7 % (over a tenth of the margin) | deg |
| int1_cm_pm | int1.cm_pm_deg | >= 45 | ff_hot | 93.29 | 101.5 | +8.8 % (over a tenth of the margin) | deg |
| offset | offset.offset_mv | >= -8 <= 8 (3sigma, 30 samples) | tt | -3.768 to 3.775 | -3.768 to 3.776 |  | mV |
| int2_pm | int2.pm_deg | >= 60 | tt | 92.71 | 92.7 | -0.0 % | deg |
| int2_pm | int2.pm_deg | >= 60 | ss_cold | 97.03 | 97.02 | -0.0 % | deg |
| int2_pm | int2.pm_deg | >= 60 | ss_hot | 98.36 | 98.35 | -0.0 % | deg |
| int2_pm | int2.pm_deg | >= 60 | ff_hot | 90.74 | 90.73 | -0.0 % | deg |
| int2_cm_pm | int2.cm_pm_deg | >= 45 | tt | 90.91 | 89.02 | -2.1 % | deg |
| int2_cm_pm | int2.cm_pm_deg | >= 45 | ss_cold | 92.36 | 91.03 | -1.4 % | deg |
| int2_cm_pm | int2.cm_pm_deg | >= 45 | ss_hot | 92.78 | 90.19 | -2.8 % | deg |
| int2_cm_pm | int2.cm_pm_deg | >= 45 | ff_hot | 90.59 | 87.68 | -3.2 % | deg |
| swing_int1 | swing.int1_peak_v | <= 1 | tt | 0.7818 | 0.6905 | -11.7 % (over a tenth of the margin) | V |
| swing_int1 | swing.int1_peak_v | <= 1 | ss_cold | 0.7187 | 0.735 | +2.3 % | V |
| swing_int1 | swing.int1_peak_v | <= 1 | ss_hot | 0.7632 | 0.7572 | -0.8 % | V |
| swing_int1 | swing.int1_peak_v | <= 1 | ff_hot | 0.7602 | 0.8049 | +5.9 % (over a tenth of the margin) | V |
| swing_int2 | swing.int2_peak_v | <= 1 | tt | 0.4563 | 0.3959 | -13.2 % (over a tenth of the margin) | V |
| swing_int2 | swing.int2_peak_v | <= 1 | ss_cold | 0.3956 | 0.416 | +5.1 % | V |
| swing_int2 | swing.int2_peak_v | <= 1 | ss_hot | 0.4648 | 0.3982 | -14.3 % (over a tenth of the margin) | V |
| swing_int2 | swing.int2_peak_v | <= 1 | ff_hot | 0.4375 | 0.512 | +17.0 % (over a tenth of the margin) | V |
| gain_error | dcgain.gain_error_pct | >= -2 <= 2 | tt | 0.3047 | 0.4094 | +34.3 % | % |
| gain_error | dcgain.gain_error_pct | >= -2 <= 2 | ss_cold | -0.009234 | 0.09541 | -1133.3 % | % |
| gain_error | dcgain.gain_error_pct | >= -2 <= 2 | ss_hot | 0.1477 | 0.04309 | -70.8 % | % |
| gain_error | dcgain.gain_error_pct | >= -2 <= 2 | ff_hot | 0.671 | 0.7233 | +7.8 % | % |
| transfer | ramp.inl_pct_fs | <= 1 | tt | 0.4032 | 0.396 | -1.8 % | % FS |
| power | power.power_mw | <= 8 | tt | 5.903 | 5.953 | +0.8 % | mW |
| model_sndr | model.sndr_db | >= 60 | tt | 59.84 | 59.86 | +0.0 % | dB |
| model_sndr | model.sndr_db | >= 60 | ss_cold | 60.08 | 60.01 | -0.1 % (over a tenth of the margin) | dB |
| model_sndr | model.sndr_db | >= 60 | ss_hot | 59.85 | 59.86 | +0.0 % | dB |
| model_sndr | model.sndr_db | >= 60 | ff_hot | 59.98 | 60.13 | +0.3 % (over a tenth of the margin) | dB |
| model_sndr_stretch | model.sndr_db | >= 64 | tt | 59.84 | 59.86 | +0.0 % | dB |
| model_sndr_stretch | model.sndr_db | >= 64 | ss_cold | 60.08 | 60.01 | -0.1 % | dB |
| model_sndr_stretch | model.sndr_db | >= 64 | ss_hot | 59.85 | 59.86 | +0.0 % | dB |
| model_sndr_stretch | model.sndr_db | >= 64 | ff_hot | 59.98 | 60.13 | +0.3 % | dB |
| model_gain_error | model.gain_error_pct | >= -2 <= 2 | tt | -0.0099 | 0.2444 | -2568.7 % (over a tenth of the margin) | % |
| model_gain_error | model.gain_error_pct | >= -2 <= 2 | ss_cold | -0.0099 | 0.0529 | -634.3 % | % |
| model_gain_error | model.gain_error_pct | >= -2 <= 2 | ss_hot | -0.0123 | 0.0306 | -348.8 % | % |
| model_gain_error | model.gain_error_pct | >= -2 <= 2 | ff_hot | -0.0116 | 0.4901 | -4325.0 % (over a tenth of the margin) | % |
| model_agreement | agreement.int1_peak_err_pct | <= 10 | tt | 1.48 | 0.5302 | -64.2 % (over a tenth of the margin) | % |
| model_agreement | agreement.int1_peak_err_pct | <= 10 | ss_cold | 0.8112 | 0.4284 | -47.2 % | % |
| model_agreement | agreement.int1_peak_err_pct | <= 10 | ss_hot | 0.3003 | 0.4955 | +65.0 % | % |
| model_agreement | agreement.int1_peak_err_pct | <= 10 | ff_hot | 1.266 | 0.7779 | -38.5 % | % |
| unity_clipping | model.unity_clip_count | >= 1 | tt | 9373 | 7376 | -21.3 % (over a tenth of the margin) | cycles |
| unity_clipping | model.unity_clip_count | >= 1 | ss_cold | 6557 | 6555 | -0.0 % | cycles |
| unity_clipping | model.unity_clip_count | >= 1 | ss_hot | 1.229e+04 | 1.229e+04 | +0.0 % | cycles |
| unity_clipping | model.unity_clip_count | >= 1 | ff_hot | 9346 | 7890 | -15.6 % (over a tenth of the margin) | cycles |
| unity_sndr_drop | model.unity_sndr_drop_db | >= 3 | tt | 24.69 | 24.87 | +0.7 % | dB |
| unity_sndr_drop | model.unity_sndr_drop_db | >= 3 | ss_cold | 36.6 | 36.67 | +0.2 % | dB |
| unity_sndr_drop | model.unity_sndr_drop_db | >= 3 | ss_hot | 40.6 | 40.58 | -0.1 % | dB |
| unity_sndr_drop | model.unity_sndr_drop_db | >= 3 | ff_hot | 24.69 | 25.03 | +1.4 % | dB |
| decimator_route | decimator_flow.violations | <= 0 | tt | 0 | 0 |  | markers |
| decimator_setup | decimator_flow.setup_slack_ns | >= 0 | tt | 9.635 | 9.635 | +0.0 % | ns |
| decimator_hold | decimator_flow.hold_slack_ns | >= 0 | tt | 0.113 | 0.113 | +0.0 % | ns |
| int1_pm_p1 | int1.pm_p1_deg | >= 45 | tt | 81.99 | 82.03 | +0.1 % | deg |
| int1_pm_p1 | int1.pm_p1_deg | >= 45 | ss_cold | 86.03 | 86.12 | +0.1 % | deg |
| int1_pm_p1 | int1.pm_p1_deg | >= 45 | ss_hot | 86.99 | 87.04 | +0.1 % | deg |
| int1_pm_p1 | int1.pm_p1_deg | >= 45 | ff_hot | 79.8 | 79.8 | +0.0 % | deg |
| int1_cm_pm_p1 | int1.cm_pm_p1_deg | >= 45 | tt | 97.04 | 106.3 | +9.5 % (over a tenth of the margin) | deg |
| int1_cm_pm_p1 | int1.cm_pm_p1_deg | >= 45 | ss_cold | 96.41 | 105.5 | +9.4 % (over a tenth of the margin) | deg |
| int1_cm_pm_p1 | int1.cm_pm_p1_deg | >= 45 | ss_hot | 96.98 | 105.7 | +9.0 % (over a tenth of the margin) | deg |
| int1_cm_pm_p1 | int1.cm_pm_p1_deg | >= 45 | ff_hot | 98.7 | 106.5 | +7.9 % (over a tenth of the margin) | deg |
| int2_pm_p1 | int2.pm_p1_deg | >= 45 | tt | 70.33 | 70.35 | +0.0 % | deg |
| int2_pm_p1 | int2.pm_p1_deg | >= 45 | ss_cold | 70.64 | 70.65 | +0.0 % | deg |
| int2_pm_p1 | int2.pm_p1_deg | >= 45 | ss_hot | 70.92 | 70.92 | +0.0 % | deg |
| int2_pm_p1 | int2.pm_p1_deg | >= 45 | ff_hot | 70.02 | 70.04 | +0.0 % | deg |
| int2_cm_pm_p1 | int2.cm_pm_p1_deg | >= 45 | tt | 80.89 | 84.21 | +4.1 % | deg |
| int2_cm_pm_p1 | int2.cm_pm_p1_deg | >= 45 | ss_cold | 79.74 | 82.39 | +3.3 % | deg |
| int2_cm_pm_p1 | int2.cm_pm_p1_deg | >= 45 | ss_hot | 80.79 | 83.84 | +3.8 % | deg |
| int2_cm_pm_p1 | int2.cm_pm_p1_deg | >= 45 | ff_hot | 82.69 | 87.05 | +5.3 % (over a tenth of the margin) | deg |
| overload_recovery | overload.recovery_cycles | <= 200 | tt | 128 | 128 | +0.0 % | cycles |
| overload_recovery | overload.recovery_cycles | <= 200 | ss_cold | 122 | 106 | -13.1 % (over a tenth of the margin) | cycles |
| model_transfer | transfer.fraction_error | <= 0.001 | tt | 0.0001336 | 0.0001274 | -4.6 % |  |
| model_transfer | transfer.fraction_error | <= 0.001 | ss_cold | 0.0001604 | 0.0001532 | -4.5 % |  |
| model_transfer | transfer.fraction_error | <= 0.001 | ss_hot | 0.0001511 | 0.0001518 | +0.5 % |  |
| model_transfer | transfer.fraction_error | <= 0.001 | ff_hot | 0.0002473 | 0.0001842 | -25.5 % |  |
| clock_nonoverlap | clkgen.nonoverlap_ns | >= 0.8 <= 3 | tt | 1.51 | 1.51 | +0.0 % | ns |
| clock_nonoverlap | clkgen.nonoverlap_ns | >= 0.8 <= 3 | ss_cold | 1.633 | 1.633 | +0.0 % | ns |
| clock_nonoverlap | clkgen.nonoverlap_ns | >= 0.8 <= 3 | ss_hot | 2.113 | 2.113 | +0.0 % | ns |
| clock_nonoverlap | clkgen.nonoverlap_ns | >= 0.8 <= 3 | ff_hot | 1.477 | 1.477 | +0.0 % | ns |
| comparator_delay | comparator.delay_ns | <= 6 | tt | 1.439 | 1.439 | +0.0 % | ns |
| comparator_delay | comparator.delay_ns | <= 6 | ss_cold | 1.595 | 1.595 | +0.0 % | ns |
| comparator_delay | comparator.delay_ns | <= 6 | ss_hot | 2.033 | 2.033 | +0.0 % | ns |
| comparator_delay | comparator.delay_ns | <= 6 | ff_hot | 1.38 | 1.38 | +0.0 % | ns |
| shifter_capture | lshift.capture_errors | <= 0 | tt | 0 | 0 |  | bits |
| shifter_capture | lshift.capture_errors | <= 0 | ss_cold | 0 | 0 |  | bits |
| shifter_capture | lshift.capture_errors | <= 0 | ss_hot | 0 | 0 |  | bits |
| shifter_capture | lshift.capture_errors | <= 0 | ff_hot | 0 | 0 |  | bits |
| shifter_setup | lshift.setup_ns | >= 0 | tt | 12.87 | 12.87 | +0.0 % | ns |
| shifter_setup | lshift.setup_ns | >= 0 | ss_cold | 12.83 | 12.83 | +0.0 % | ns |
| shifter_setup | lshift.setup_ns | >= 0 | ss_hot | 12.78 | 12.78 | +0.0 % | ns |
| shifter_setup | lshift.setup_ns | >= 0 | ff_hot | 12.87 | 12.87 | +0.0 % | ns |
| shifter_hold | lshift.hold_ns | >= 0 | tt | 25.53 | 25.53 | +0.0 % | ns |
| shifter_hold | lshift.hold_ns | >= 0 | ss_cold | 25.31 | 25.31 | +0.0 % | ns |
| shifter_hold | lshift.hold_ns | >= 0 | ss_hot | 25.3 | 25.3 | +0.0 % | ns |
| shifter_hold | lshift.hold_ns | >= 0 | ff_hot | 25.59 | 25.59 | +0.0 % | ns |
| shifter_thin_gate | lshift.thin_gate_excess_v | <= 0.1 | tt | 0.02861 | 0.02861 | +0.0 % | V |
| shifter_thin_gate | lshift.thin_gate_excess_v | <= 0.1 | ss_cold | 0.03684 | 0.03684 | +0.0 % | V |
| shifter_thin_gate | lshift.thin_gate_excess_v | <= 0.1 | ss_hot | 0.02544 | 0.02544 | +0.0 % | V |
| shifter_thin_gate | lshift.thin_gate_excess_v | <= 0.1 | ff_hot | 0.03621 | 0.03621 | +0.0 % | V |

Measured in one run only: decimator_bench at tt, decimator_reset at tt.

Moved by more than a tenth of the margin: int1_cm_pm at tt, int1_cm_pm at ss_cold, int1_cm_pm at ss_hot, int1_cm_pm at ff_hot, swing_int1 at tt, swing_int1 at ff_hot, swing_int2 at tt, swing_int2 at ss_hot, swing_int2 at ff_hot, model_sndr at ss_cold, model_sndr at ff_hot, model_gain_error at tt, model_gain_error at ff_hot, model_agreement at tt, unity_clipping at tt, unity_clipping at ff_hot, int1_cm_pm_p1 at tt, int1_cm_pm_p1 at ss_cold, int1_cm_pm_p1 at ss_hot, int1_cm_pm_p1 at ff_hot, int2_cm_pm_p1 at ff_hot, overload_recovery at ss_cold.

Each move past a tenth of its margin has its run:

- int1_cm_pm, int1_cm_pm_p1 and int2_cm_pm_p1: the second copy of each
  integrator and its load hung on the same bias lines. The new int1
  testbench with an idle copy of int1 and int2 added back on the bias reads
  92.01 and 97.06 deg at tt, the old figures (92.02 and 97.04). The modulator
  has one int1 and one int2 on the bias, as the testbenches now have. int2's
  testbench lost its second copy the same way; no idle-copy run was made for
  it.
- swing_int1 and swing_int2: the peak over four signal periods of a chaotic
  loop depends on where the window starts. The old ff_hot record itself, read
  from cycle 20 and from cycle 100, gives 0.805 and 0.760 V for x1 and 0.509
  and 0.438 V for x2, a larger spread than the change between the runs. Every
  value lies under the model's long-run peaks at the same corner (0.84 V and
  0.60 to 0.61 V).
- model_gain_error, model_agreement, unity_clipping and model_sndr: the model
  now carries the phase 1 kick (`doc/runs/gain-error.md`). Its gain error
  follows the transistors' (0.24% against 0.41% at tt, 0.49% against 0.72% at
  ff_hot, where the sinc2 decode of 115 decisions scatters by about 0.15%),
  and the replay of the transistors' DOUT agrees better. model_sndr sits
  0.08 dB from its row, so any change of the chaotic loop moves it past a
  tenth of that margin. The ideal loop's eight-tone figure scatters by
  0.45 dB over noise seeds (`model_seed_spread` in `signoff/pending`).
- overload_recovery at ss_cold (122 to 106 cycles): the new overload record
  at ss_cold run again at reltol 1e-3, on 2026-12-25 with `signoff sim`, also
  recovers in 106 cycles, so the move comes from the shorter stretch at
  -0.5 V (20 cycles in place of 40), which leaves the integrators elsewhere
  when the overload begins, and not from the tolerance. Both figures lie far
  inside the 200-cycle row.

## Not met

The run meets neither aim: 49 minutes against 35, and 17,215 s against
10,000 s, so a two-core machine would need about two and a half hours. The
swing record (900 to 964 s) and the ramp record (1120 s) also take more than a
third of their 45-minute time-outs under full load. The sum is listed in
`signoff/pending` as ci_time.

The whole-modulator records set the floor. The locked rows ask for four
signal periods of 250 kHz (320 cycles) at four corners, the sinc2 decode of
the gain error needs about 115 decisions a level at four corners, and the
agreement, ramp, power and overload records add their own, about 4100 clock
cycles in all. At 2.7 s a cycle under full load that is about 11,000 s before
any block testbench or fault runs. Each cycle is about 1000 Newton iterations
of 440 transistors, of which the extracted int1 holds 180 (one for each
finger) and the clock generator 156. Looser tolerances than reltol 2e-3 moved
the first integrator's fitted gain by 0.06% to 0.14%, and the iteration count
is set by the clock generator's and the switches' edges, not by the solver.
What is left to weigh: fewer, wider fingers in int1's layout, a lighter clock
generator, and the overload row, the project's own, carried by a record that
already runs.
