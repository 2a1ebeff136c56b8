# Where the transistors' gain error comes from

The whole-modulator DC gain testbench read +0.30% at tt and +0.67% at ff_hot
(CI run on bb9df6f, int1 extracted), while the loop model read -0.01% at
every corner. The cause is a charge that returns part of each DAC step in
the following phase 1. The model now carries it.

## The fit

`python3 -m measure.coefficients` samples x1 at the end of each phase 2 of a
whole-modulator record, with the input and v of each cycle, and fits

    dx1[n] = a_in u[n] - a_dac Vref v[n] + kick v[n-1] + offset + leak x1[n]

v[n] and v[n-1] have the same mean, so the loop's DC gain is
a_in Vref / (a_dac Vref - kick). The record is `bench/coefficients.spice`:
+0.5 V, -0.5 V and +0.25 V for 70, 50 and 50 cycles at ff_hot. The runs
below were made on 2026-12-24 with that stimulus on the harness as it was
before the CI-time changes (reltol 1e-3, clock from 1 us), each variant from
a scratch copy of the deck or the harness, and int1 extracted unless the
line says otherwise. `make gain-error` runs the committed deck on the
present harness.

| Run at ff_hot | a_in | a_dac | kick (mV) | Gain error (%) | Residual (mV) |
| --- | --- | --- | --- | --- | --- |
| reltol 1e-3 | 0.331407 | 0.331525 | 1.427 | +0.473 | 0.069 |
| reltol 1e-4 | 0.331407 | 0.331519 | 1.448 | +0.482 | 0.004 |
| reltol 1e-5, 0.2 ns maximum step | 0.331410 | 0.331520 | 1.453 | +0.485 | 0.006 |
| references through 1 mOhm | 0.331394 | 0.331516 | 1.576 | +0.526 | 0.061 |
| input through 1 mOhm | 0.331383 | 0.331520 | 1.407 | +0.460 | 0.025 |
| int1 from its schematic | 0.333065 | 0.333182 | 1.456 | +0.481 | 0.170 |

Input and DAC take the same coefficient within 0.05% in every run, so the
shared sampling capacitor does what it should. The gain error is the kick
alone: x1 moves back against the DAC's last step by about 0.5% of a1 Vref.
It does not depend on the source impedance of the references or the input,
on the layout's wiring or on the simulator's tolerance.

## Where in the cycle

The int1 testbench's phase 1 changes, taken at ff_hot between the end of
each phase 2 and the end of the next phase 1, follow v within 0.3 mV whatever
the step (1.42, -1.61, 1.26, -1.47, -1.56, 1.38, 1.19, -1.58, -1.13, 1.47
and 0.92 mV for v = + - + - - + + - - + +), and agree within 0.03 mV at
reltol 1e-3 and 1e-5. In the first of them x1 holds until phase 2 opens at
61.2 ns, moves by -0.25 mV as it opens, and makes the rest of its step while
R1 falls (61.8 ns) and phase 1 and its delayed copy rise (63.1 ns on), so the
charge comes in while the DAC switches open and the bottom plate is taken to
the input. At tt the same changes average 0.7 mV.

## What changed

The int1 testbench prints the mean of those changes, signed by v, as
`kick_mv`. The loop model takes it at each corner and adds kick1_mv times v
to x1 at the start of every phase 1, before int2 samples x1. Each pair of
opposite steps in the int1 testbench has the same v before it, so the
transfer fractions and the model_transfer row do not see the kick, and the
model's own transfer fractions do not change with it (a test in
`tests/test_model.py`). The model's gain error now follows the transistors'.

## After the CI-time changes

`make gain-error` on commit 4842c83 (int1 extracted with its fingers merged,
clock drivers without their cross-coupled pairs, VDD decoupled, reltol 2e-3)
and the same record with the clock generator of 8b2b6f3, both at ff_hot with
`signoff sim` on 2026-12-25:

| Run at ff_hot | a_in | a_dac | kick (mV) | Gain error (%) | Residual (mV) |
| --- | --- | --- | --- | --- | --- |
| 4842c83 | 0.33126 | 0.33161 | 1.275 | +0.347 | 0.173 |
| 4842c83 with the clock generator of 8b2b6f3 | 0.33129 | 0.33160 | 1.461 | +0.427 | 0.195 |

The clock drivers' larger skew between each phase and its complement takes
about 0.19 mV off the kick and 0.08% off the gain error at ff_hot. The DC
gain record of the CI run read 0.51% there, against 0.72% on 8b2b6f3; the
rest of that move lies within the scatter of the sinc2 decode of 115
decisions a level (about 0.15%). Input and DAC now differ by 0.1% in both
runs, against 0.04% in the runs above at reltol 1e-3; the same record with
Magic's own netlist of int1, which would have separated the merge from the
tolerance, stopped on a too-small time step at VDD at 9.45 us, so that share
is not known.
