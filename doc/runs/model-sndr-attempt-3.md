# Model SNDR, attempt 3: a smaller a1

The first integrator's coefficient is the one ratio that moves the loop's
quantization noise. This attempt measures how far a smaller a1 would take the
+3% case.

## What was changed

Ci1 at 13 units of 0.25 pF in place of 12, which gives a1 = 4/13, with c2 and
a2 as specified. The change was made in the ideal loop only. The
specification fixes the first integrator at 1 pF on 3 pF and a2 = 2 a1 c2, so
the circuit keeps a1 = 1/3.

## What was run

On 2026-12-24, the ideal loop in Icarus with noise off (the last line of
`make model-ratios`):

    python3 -m measure.model ideal --a1 0.307692308 --c2 0.4 --a2 0.266666667

## Figures

| Ratios | Nominal | +3% | -3% | Worst |
| --- | --- | --- | --- | --- |
| a1 = 1/3 (the specification's) | 60.358 | 59.888 | 60.771 | 59.888 |
| a1 = 4/13 | 61.154 | 60.961 | 61.103 | 60.961 |

At a1 = 4/13 the row would be met with about 1 dB to spare. It is the one
lever that reaches the row, and it lies outside the specification, so the
row stays in `signoff/pending` at a1 = 1/3 with its best figure from
attempt 1, 60.078 dB at ss_cold.
