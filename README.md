# Iglisma

Iglisma is a fully differential, second-order, switched-capacitor delta-sigma
modulator with a 1-bit quantizer, for the capacitive and ultrasonic channels
of a sensor chip on IHP SG13G2. It samples at 20 MHz with an oversampling
ratio of 40 for a 250 kHz band, runs from 3.0 to 3.6 V and -20 to 85 C, and
takes its full scale from a 0.85 V differential reference. Both integrators
are delaying (Boser-Wooley) with scaled coefficients, 1 pF on 3 pF in the
first and 0.6 pF (input) and 0.4 pF (DAC) on 1.5 pF in the second, so that
both integrator outputs stay within +-1 V at a -3 dBFS input. The first
integrator's single sampling capacitor serves the input and the DAC, so the
DC gain does not depend on a capacitor ratio.

```
            VREFP VREFN                      VREFP VREFN
               |    |                           |    |
 INP ---->+--------------+  x1   +--------------+  x2   +------------+  Q   +--------+
 INN ---->|     int1     |======>|     int2     |======>| comparator |--+-->| lshift |--> DOUT
          | Cs1 1p/Ci1 3p|       | 0.6p,0.4p/1.5p|      | preamp,    |  |   +--------+
          | folded casc. |       | folded casc. |       | latch, SR  |  |
          +--------------+       +--------------+       +------------+  |
                 ^ P1 P1D P2 P2D R1 R0  ^                      ^ P1    |
                 |                      |                      |       |
          +--------------------------------------------------------+   |
 CLK ---->|      clkgen: non-overlapping phases, DAC selects       |<--+
          +--------------------------------------------------------+
 CLK ------------------------------------------------------------------> lshift --> CLKO
 IREF --> bias (cascode mirrors, rppd) --> VBP VBPC VBN VBNC to every block
```

## Results

RESULTS_TABLE

## Commands

You need ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with the
packages in `requirements.txt`, and `signoff`, the sign-off command of this
machine. Only a last line of `SIGNOFF PASS` from `signoff run` means the
design is signed off; `SIGNOFF OPEN` means every failure is on the list in
`signoff/pending`.

| Command | What it does |
| --- | --- |
| `make run` | converts a -3 dBFS sine on transistors at tt and plots the sinc2-decoded output and both integrator outputs to `build/run/converted_sine.png` |
| `make test` | runs what CI runs: the measurement tests (pytest) and `signoff run` on every configuration in `signoff/` |

CI calls `.ci/run`, which installs the Python packages, runs `make test` and
prints `signoff/pending`. A full `signoff run` takes about half an hour on
eight cores, because the whole-modulator testbenches simulate up to 500
clock cycles of every transistor at each corner.

## Top cell

| Port | Direction | Level | Notes |
| --- | --- | --- | --- |
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | core supply of the two output level shifters only |
| INP, INN | in | common mode at VCM | full scale +-0.85 V differential |
| VREFP, VREFN | in | 1.925 V, 1.075 V | reference, 0.85 V apart around VCM |
| VCM | in | 1.50 V | input common mode and both OTAs' output common mode |
| IREF | in | 20 uA | bias current into the pin |
| CLK | in | 0 to VDD | 20 MHz, 50% duty, high for phase 1 |
| DOUT | out | 0 to VDDD | bitstream, high for v = +1 |
| CLKO | out | 0 to VDDD | CLK for the decimator, which samples DOUT on its falling edge |

The subcircuit is `iglisma` in `ip/iglisma.spice`, with the ports in the order
of the table.

## Blocks

| Block | File | Design |
| --- | --- | --- |
| First integrator | `ip/int1.spice` | folded-cascode OTA with an NMOS input pair (0.93 mA), Castello switched-capacitor CMFB, Cs1 and Ci1 from 0.25 pF cap_cmim units, transmission gates with bottom-plate sampling |
| Second integrator | `ip/int2.spice` | the same topology at 0.5 mA, Cs2, Cd2 and Ci2 from 0.1 pF units |
| Comparator | `ip/comparator.spice` | resistor-loaded preamp, double-tail latch regenerating on the rising edge of P1, NAND SR latch holding the decision |
| Clock generator | `ip/clkgen.spice` | cross-coupled NOR pair with delayed feedback, delayed phases P1D and P2D, matched complements, DAC selects R1 and R0 |
| Bias | `ip/bias.spice` | wide-swing cascode mirrors from IREF, rppd resistors setting the cascode gates |
| Level shifter | `ip/lshift.spice` | sg13_hv stages on VDDD, so that no thin-oxide gate sees VDD |

Every device carries the reason for its size beside it. Wire loads that the
schematics estimate are capacitors named `cw_*`. The timing and the sizing
budgets are explained in `doc/design-notes.md` and `doc/design_review.rst`.

## Testbenches

The testbenches are plain ngspice decks in `bench/`. `signoff` supplies the
models, the corner and the cells, and judges the figures that the decks and
their Python post-processing print.

| Testbench | What runs | Figures |
| --- | --- | --- |
| `int1` | int1 with the bias, the clock generator and int2 as its load; loop gain by Tian probes after a transient-set operating point | gain_db, pole_mhz, pm_deg, cm_pm_deg, pm_p1_deg, cm_pm_p1_deg, slew_v_per_us, rc_mhz, transfer fractions |
| `offset` | OTA1 in unity feedback with its clocked CMFB, 30 fixed-seed mismatch samples at tt | offset_mv |
| `int2` | int2 with the bias, the clock generator and the comparator as its load | gain_db, pole_mhz, pm_deg, cm_pm_deg, pm_p1_deg, cm_pm_p1_deg |
| `swing` | whole modulator from a supply ramp, 0.6 V at 250 kHz, four signal periods after 100 start-up cycles | int1_peak_v, int2_peak_v, DOUT timing |
| `dcgain` | whole modulator at +0.5 V, then -0.5 V, sinc2-decoded | gain_error_pct |
| `ramp` | whole modulator on a slow ramp, sliding sinc2 of 40, judged over +-0.6 V | inl_pct_fs |
| `power` | whole modulator converting, supply current over 60 whole cycles | power_mw |
| `clkgen`, `comparator`, `lshift` | each block on its own; the level shifters drive a kit flip-flop on VDDD | non-overlap, comparator delay, capture errors, setup, hold, thin-gate voltage |

Whole-modulator testbenches use `bench/lib/modulator.spice`, which ramps every
supply, reference and bias from zero and feeds the inputs through 100 Ohm,
the references and VCM through 10 Ohm and CLK through 50 Ohm with 0.5 ns
edges.

The Python in `measure/` reads their waveform records: it samples DOUT on
each falling edge of CLKO, decodes it with sinc2 filters and computes the
gain error, the ramp's deviation from its best-fit line and the integrator
swings. `python3 -m measure.results build/signoff/iglisma/spec/values.csv`
writes the results table above from a sign-off run.

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI
prints. The loop model, the sinc3 decimator and the layout of the first
integrator are not built yet.
