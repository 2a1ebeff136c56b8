# Model SNDR, attempt 1: the design as built

The model_sndr row asks for 60 dB of peak SNDR on the loop model, the worst of
the nominal coefficients and every coefficient 3% high and 3% low. The row is
out of reach by analysis. The ideal difference-equation loop at the
specification's ratios (a1 = 1/3, c2 = 0.4, a2 = 4/15) peaks at 59.888 dB with
every coefficient 3% high, 60.358 dB nominal and 60.771 dB with every
coefficient 3% low (`make model-ratios`, noise off, the eight-tone method). A
uniform 3% rise of a1 moves the loop's quantization noise up by more than the
0.11 dB that separates the nominal loop's ceiling from the row, and the
circuit's own non-idealities are smaller than the estimator's scatter, so no
circuit change inside the specification's ratios lifts the +3% case above
60 dB. The row stays in `signoff/pending` with its best figure, and attempts 2
and 3 (`model-sndr-attempt-2.md`, `model-sndr-attempt-3.md`) try the two
ratios that the design could still move.

## What was run

The design as built, with nothing changed. The `model` testbench ran alone at
each corner with `signoff sim`, from a scratch configuration holding the same
cells and the same stanza as `signoff/iglisma.toml` (int1_ota and int1_sc
extracted, the rest schematic), on 2026-12-24:

    signoff sim CONFIG model --corner tt     (and ss_cold, ss_hot, ff_hot)

Every parameter came from that corner's own block testbenches, and a1 from the
extracted netlist.

## Figures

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
`tests/test_model.py`). The row is met at ss_cold only. The best figure is
60.078 dB at ss_cold, the worst 59.845 dB at tt.
