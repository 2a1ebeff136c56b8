# Model SNDR against the 60 dB row

The model_sndr row asks for 60 dB of peak SNDR on the loop model, worst of the
nominal coefficients and every coefficient 3% high and 3% low. Its figure is
out of reach by analysis: the ideal loop at the specification's ratios
(a1 = 1/3, c2 = 0.4, a2 = 4/15) peaks at 59.888 dB with every coefficient 3%
high, and the real model follows the ideal loop within the estimator's own
scatter. The row stays in `signoff/pending` with its best figure. Three
attempts are recorded below.

## Attempt 1: the design as built, at the four corners

The `model` testbench ran alone at each corner with `signoff sim`, from a
scratch configuration holding the same cells and the same stanza as
`signoff/iglisma.toml` (int1_ota and int1_sc extracted, the rest schematic),
on 2026-12-24. Every parameter came from that corner's own
block testbenches, and a1 from the extracted netlist.

| Corner | a1 x 3 | Nominal | +3% | -3% | Worst (sndr_db) | Ideal loop, same ratios |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.99540 | 60.323 | 59.845 | 60.938 | 59.845 | 59.995 |
| ss_cold | 0.99581 | 60.342 | 60.078 | 60.893 | 60.078 | 60.167 |
| ss_hot | 0.99581 | 60.421 | 59.852 | 60.736 | 59.852 | 60.156 |
| ff_hot | 0.99490 | 60.420 | 59.983 | 60.794 | 59.983 | 59.976 |

The +3% case sets the worst at every corner, as the analysis predicts. The
model sits between 0.30 dB below and 0.01 dB above the ideal loop at the same
ratios, and the ideal loop itself moves by 0.19 dB between corners whose a1
differs by 0.1%. That spread is the eight-tone estimator's scatter on a
chaotic loop (the design review's DR11, a listed miss in
`tests/test_model.py`). The row is met at ss_cold only.

## Attempt 2: the second integrator's ratios scaled together

With a 1-bit quantizer only the sign of x2 matters, so scaling c2 and a2
together scales x2 and leaves every decision unchanged. `make model-ratios`
runs the ideal loop, noise off, at the plan's ratios and with Ci2 at 16 units
in place of 15 (c2 = 0.375, a2 = 0.25): both give 60.358 / 59.888 / 60.771 dB
(nominal / +3% / -3%). The second integrator can trade swing for nothing else.

## Attempt 3: a smaller a1

The same target runs the ideal loop with Ci1 at 13 units in place of 12
(a1 = 4/13): 61.154 / 60.961 / 61.103 dB, so the row would be met with about
1 dB to spare. The specification fixes the first integrator at 1 pF on 3 pF
and a2 = 2 a1 c2, so this change is not taken. It is recorded because it is
the one lever that reaches the row.

## Conclusion

At a1 = 1/3 the +3% mismatch case holds the ideal loop 0.11 dB below the row,
and the circuit's non-idealities are smaller than the estimator's scatter. The
best figure is 60.078 dB at ss_cold, the worst 59.845 dB at tt.
