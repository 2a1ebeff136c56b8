# Model SNDR, attempt 2: the second integrator's ratios scaled together

With a 1-bit quantizer only the sign of x2 matters, so scaling c2 and a2
together scales x2 and should leave every decision unchanged. This attempt
checks that the second integrator offers no lever on the +3% case.

## What was changed

Ci2 at 16 units of 0.1 pF in place of 15, which gives c2 = 0.375 and
a2 = 0.25 and keeps a2 = 2 a1 c2. The change was made in the ideal loop only,
not in the circuit.

## What was run

On 2026-12-24, the ideal loop in Icarus with noise off, at the plan's ratios
and at the scaled ones (both lines are in `make model-ratios`):

    python3 -m measure.model ideal --a1 0.333333333 --c2 0.4 --a2 0.266666667
    python3 -m measure.model ideal --a1 0.333333333 --c2 0.375 --a2 0.25

## Figures

| Ratios | Nominal | +3% | -3% | Worst |
| --- | --- | --- | --- | --- |
| c2 = 0.4, a2 = 4/15 (the specification's) | 60.358 | 59.888 | 60.771 | 59.888 |
| c2 = 0.375, a2 = 0.25 | 60.358 | 59.888 | 60.771 | 59.888 |

Both sets give the same figures to the last digit, as the analysis predicts.
The second integrator can trade swing for nothing else, so the row stays
below 60 dB.
