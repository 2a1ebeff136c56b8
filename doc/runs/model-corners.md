# Model and agreement testbenches at the four corners

The `model` and `agreement` testbenches ran alone at each corner with
`signoff sim`, from a scratch configuration holding the same cells and the
same stanzas as `signoff/iglisma.toml`, on 2026-12-24. int1_ota and int1_sc
were extracted from their layout (capacitance only) and the other blocks
simulated from their schematics. Each run simulated its own int1, offset and
range testbenches (and int2 for the model), so every parameter comes from its
own corner. The model figures come from the model with those parameters, and
the agreement figures from 120 cycles of the transistor modulator replayed
on the model.

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| model.transfer_error (since printed by the `transfer` testbench as transfer.fraction_error) | 0.00013358 | 0.0001604 | 0.00015108 | 0.00024735 |
| model.sndr_db (worst of three cases) | 59.845 | 60.078 | 59.852 | 59.983 |
| model.sndr_nominal_db | 60.323 | 60.342 | 60.421 | 60.42 |
| model.sndr_high_db (every coefficient +3%) | 59.845 | 60.078 | 59.852 | 59.983 |
| model.sndr_low_db (every coefficient -3%) | 60.938 | 60.893 | 60.736 | 60.794 |
| model.sndr_ideal_db (ideal loop, same ratios) | 59.995 | 60.167 | 60.156 | 59.976 |
| model.gain_error_pct | -0.0099 | -0.0099 | -0.0123 | -0.0116 |
| model.unity_clip_count | 9373 | 6557 | 12289 | 9346 |
| model.unity_sndr_db | 35.449 | 23.333 | 19.329 | 35.436 |
| model.unity_sndr_drop_db | 24.688 | 36.597 | 40.597 | 24.694 |
| model.int1_peak_v (65536 cycles) | 0.8376 | 0.8378 | 0.8383 | 0.8374 |
| model.int2_peak_v (65536 cycles) | 0.6004 | 0.6005 | 0.6005 | 0.6001 |
| model.sndr_vertex_worst_db | 58.885 | 58.993 | 58.987 | 59.044 |
| model.model_seconds | 184.1 | 172.5 | 182.8 | 186.5 |
| agreement.int1_peak_tran_v | 0.65792 | 0.67689 | 0.7352 | 0.80493 |
| agreement.int1_peak_model_v | 0.64818 | 0.6714 | 0.73299 | 0.79474 |
| agreement.int1_peak_err_pct | 1.4797 | 0.81117 | 0.30031 | 1.2659 |

Every model and agreement row is met at every corner except model_sndr, which
is met at ss_cold only (`doc/runs/model-sndr-attempt-1.md`). The block parameters that
the model used at each corner are printed in the testbench's log, each line
naming its corner. The output ranges came out at 1.8, 1.5, 1.4 and 1.8 V
differential for OTA1 (tt, ss_cold, ss_hot, ff_hot), so the unity-coefficient
loop clips at different levels and its SNDR moves with them. The worst of
the eight independent +-3% vertices is swept at -5 to -3.5 dBFS only.

The agreement window holds one signal period from cycle 40, where the input
crosses zero with x1 near zero. The transistors' peak in that window moves
between corners because the loop's bit pattern does, while the replay follows
it within 1.5%.
