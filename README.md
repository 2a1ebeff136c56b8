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
 INN ---->|     int1     |======>|     int2     |==+===>| comparator |--+-->| lshift |--> DOUT
          | Cs1 1p/Ci1 3p|       | 0.6p,0.4p/1.5p| |    | preamp,    |  |   +--------+
          | folded casc. |       | folded casc. |  |    | latch, SR  |  |
          +--------------+       +--------------+  |    +------------+  |
                 ^ P1 P1D P2 P2D R1 R0  ^          |           ^ P1    |
                 |                      |          |           |       |
          +--------------------------------------------------------+   |
 CLK ---->|      clkgen: non-overlapping phases, DAC selects       |<--+
          +--------------------------------------------------------+
                 | P1 P1D P2 P2D R1 R0     x2      |
                 v                         v       v
          +------------------------------------------------------------------+
 MODE --->| stage2: phases gated by MODE, int3 (x2, v1, v2 branches), int4,   |--> lshift --> DOUT2
          | second comparator on x4, R1_2 and R0_2 from its decision         |
          +------------------------------------------------------------------+
 CLK ------------------------------------------------------------------> lshift --> CLKO
 IREF --> bias (cascode mirrors, rppd) --> VBP VBPC VBN VBNC to every block
```

With MODE high, the cascade's second stage converts stage 1's quantization
error, taken from x2 and v1 by capacitor ratios, and DOUT2 carries its
bitstream. The decimator combines the two as
y[n] = v1[n-2] + 8 (v2[n] - 2 v2[n-1] + v2[n-2]), which leaves stage 1's error
cancelled and stage 2's shaped to fourth order. With MODE low, stage 2's bias
is off, its phases stay low, its outputs are held at VCM and DOUT2 is low.

## Results

The table comes from one run of CI's script on a clean clone of commit 99ebcf5 on 2026-12-25
(`HOME=$(mktemp -d) CI=true bash .ci/run`), which ended with `SIGNOFF OPEN` for
`signoff/iglisma.toml` and `SIGNOFF PASS` for `signoff/int1.toml`. The first integrator's
two cells, int1_ota and int1_sc, are simulated from their extracted layout (capacitance
only, parallel fingers merged, `ip/layout/extract.py`) in every testbench that holds them,
and the other blocks from their schematics. The last column names the extracted cells of
each row, because signoff's own record calls a testbench "schematic" while any cell in it
is. The single-loop whole-modulator rows come from `iglisma_single`, and the power, cascade
record and stand-in rows from `iglisma` with stage 2 on transistors. The model rows come from
the loop model, whose parameters came from block testbenches on those netlists at the same
corner, and the decimator rows from the RTL and its routed netlist. `make results` writes the
table from the last sign-off run's `build/signoff/iglisma/spec/values.csv`. The offset row
shows mean - 3 sigma and mean + 3 sigma over its 30 samples. The overload row is held at tt
and ss_cold only. model_sndr is below its row by analysis and stands in `signoff/pending`
with its best figure (`doc/runs/model-sndr-attempt-1.md` to `-3.md`), as do cascade_sndr
after its second attempt (`doc/runs/cascade-sndr-attempt-2.md`) and single_loop_power.

Figures from `HOME=$(mktemp -d) CI=true bash .ci/run`; the last column says which netlist was simulated.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| ota1_gain | int1.gain_db | >= 60 | 76.56 | 76.63 | 74.78 | 75.19 | dB | int1_ota and int1_sc extracted, the rest schematic |
| ota1_gain_stretch | int1.gain_db | >= 70 (stretch) | 76.56 | 76.63 | 74.78 | 75.19 | dB | int1_ota and int1_sc extracted, the rest schematic |
| int1_pole | int1.pole_mhz | >= 80 | 166.5 | 167.7 | 143.9 | 162.5 | MHz | int1_ota and int1_sc extracted, the rest schematic |
| int1_slew | int1.slew_v_per_us | >= 102 | 201.6 | 189.1 | 178.4 | 210.9 | V/us | int1_ota and int1_sc extracted, the rest schematic |
| int1_switch_rc | int1.rc_mhz | >= 80 | 977.8 | 689.5 | 565 | 1181 | MHz | int1_ota and int1_sc extracted, the rest schematic |
| int1_pm | int1.pm_deg | >= 60 | 83.64 | 86.63 | 87.75 | 82.02 | deg | int1_ota and int1_sc extracted, the rest schematic |
| int1_cm_pm | int1.cm_pm_deg | >= 45 | 99.79 | 98.18 | 98.67 | 101.5 | deg | int1_ota and int1_sc extracted, the rest schematic |
| offset | offset.offset_mv | >= -8 <= 8 (3sigma, 30 samples) | -4.597 to 4.245 |  |  |  | mV | int1_ota extracted, the rest schematic |
| int2_pm | int2.pm_deg | >= 60 | 92.7 | 97 | 98.34 | 90.73 | deg | schematic |
| int2_cm_pm | int2.cm_pm_deg | >= 45 | 89.02 | 91.03 | 90.19 | 87.68 | deg | schematic |
| swing_int1 | swing.int1_peak_v | <= 1 | 0.8235 | 0.7355 | 0.7361 | 0.7186 | V | int1_ota and int1_sc extracted, the rest schematic |
| swing_int2 | swing.int2_peak_v | <= 1 | 0.5594 | 0.388 | 0.4206 | 0.4024 | V | int1_ota and int1_sc extracted, the rest schematic |
| gain_error | dcgain.gain_error_pct | >= -2 <= 2 | 0.2524 | 0.2001 | 0.09541 | 0.5663 | % | int1_ota and int1_sc extracted, the rest schematic |
| transfer | ramp.inl_pct_fs | <= 1 | 0.3994 |  |  |  | % FS | int1_ota and int1_sc extracted, the rest schematic |
| power | power.power_mw | <= 8 | 5.917 |  |  |  | mW | int1_ota and int1_sc extracted, the rest schematic |
| model_sndr | model.sndr_db | >= 60 | 60.03 | 59.83 | 59.71 | 60.18 | dB | model, with block figures from int1_ota and int1_sc extracted, the rest schematic |
| model_sndr_stretch | model.sndr_db | >= 64 (stretch) | 60.03 | 59.83 | 59.71 | 60.18 | dB | model, with block figures from int1_ota and int1_sc extracted, the rest schematic |
| model_gain_error | model.gain_error_pct | >= -2 <= 2 | 0.2335 | 0.0385 | 0.0193 | 0.4872 | % | model, with block figures from int1_ota and int1_sc extracted, the rest schematic |
| model_agreement | agreement.int1_peak_err_pct | <= 10 | 0.3144 | 0.6535 | 0.3565 | 1.413 | % | transistors against the model, int1_ota and int1_sc extracted, the rest schematic |
| unity_clipping | model.unity_clip_count | >= 1 | 6121 | 9832 | 1.233e+04 | 8194 | cycles | model, with block figures from int1_ota and int1_sc extracted, the rest schematic |
| unity_sndr_drop | model.unity_sndr_drop_db | >= 3 | 26.34 | 38.97 | 41.98 | 26.39 | dB | model, with block figures from int1_ota and int1_sc extracted, the rest schematic |
| decimator_bench | decimator.failures | <= 0 | 0 |  |  |  | mismatches | RTL in Icarus |
| decimator_reset | decimator.unknown_outputs | <= 0 | 0 |  |  |  | bits | RTL in Icarus |
| decimator_route | decimator_flow.violations | <= 0 | 0 |  |  |  | markers | OpenROAD flow, routed netlist |
| decimator_setup | decimator_flow.setup_slack_ns | >= 0 | 9.635 |  |  |  | ns | OpenROAD flow, routed netlist |
| decimator_hold | decimator_flow.hold_slack_ns | >= 0 | 0.113 |  |  |  | ns | OpenROAD flow, routed netlist |
| int1_pm_p1 | int1.pm_p1_deg | >= 45 | 81.44 | 85.46 | 86.52 | 79.24 | deg | int1_ota and int1_sc extracted, the rest schematic |
| int1_cm_pm_p1 | int1.cm_pm_p1_deg | >= 45 | 106.3 | 105.5 | 105.7 | 106.5 | deg | int1_ota and int1_sc extracted, the rest schematic |
| int2_pm_p1 | int2.pm_p1_deg | >= 45 | 70.36 | 70.66 | 70.93 | 70.05 | deg | schematic |
| int2_cm_pm_p1 | int2.cm_pm_p1_deg | >= 45 | 84.21 | 82.39 | 83.84 | 87.05 | deg | schematic |
| overload_recovery | overload.recovery_cycles | <= 200 | 128 | 106 |  |  | cycles | int1_ota and int1_sc extracted, the rest schematic |
| model_transfer | transfer.fraction_error | <= 0.001 | 0.0001474 | 0.0002033 | 0.0001799 | 0.00019 |  | model against transistors, int1_ota and int1_sc extracted, the rest schematic |
| clock_nonoverlap | clkgen.nonoverlap_ns | >= 0.8 <= 3 | 1.505 | 1.628 | 2.105 | 1.472 | ns | schematic |
| comparator_delay | comparator.delay_ns | <= 6 | 1.439 | 1.595 | 2.033 | 1.38 | ns | schematic |
| shifter_capture | lshift.capture_errors | <= 0 | 0 | 0 | 0 | 0 | bits | schematic |
| shifter_setup | lshift.setup_ns | >= 0 | 12.87 | 12.83 | 12.78 | 12.87 | ns | schematic |
| shifter_hold | lshift.hold_ns | >= 0 | 25.53 | 25.31 | 25.3 | 25.59 | ns | schematic |
| shifter_thin_gate | lshift.thin_gate_excess_v | <= 0.1 | 0.02861 | 0.03684 | 0.02544 | 0.03621 | V | schematic |
| int3_pm | int3.pm_deg | >= 60 | 91.41 | 93.67 | 95.51 | 90.25 | deg | schematic |
| int3_pm_p1 | int3.pm_p1_deg | >= 45 | 90.77 | 94.74 | 97.4 | 88.61 | deg | schematic |
| int3_cm_pm | int3.cm_pm_deg | >= 45 | 83.65 | 85.24 | 84.7 | 82.53 | deg | schematic |
| int3_cm_pm_p1 | int3.cm_pm_p1_deg | >= 45 | 89.98 | 92.44 | 92.57 | 88.55 | deg | schematic |
| int4_pm | int3.int4_pm_deg | >= 60 | 91.33 | 93.24 | 94.5 | 90.4 | deg | schematic |
| int4_pm_p1 | int3.int4_pm_p1_deg | >= 45 | 74.55 | 74.99 | 77.22 | 74.2 | deg | schematic |
| int4_cm_pm | int3.int4_cm_pm_deg | >= 45 | 86.12 | 87.38 | 86.63 | 85.12 | deg | schematic |
| int4_cm_pm_p1 | int3.int4_cm_pm_p1_deg | >= 45 | 81.21 | 79.69 | 80 | 82.93 | deg | schematic |
| int3_x2_ratio | int3.c3 | >= 0.1856 <= 0.1894 | 0.1874 | 0.1874 | 0.1868 | 0.1874 |  | schematic |
| stage2_off_current | int3.mode_off_ua | <= 10 | 0.02582 | 0.04735 | 0.03312 | 0.05691 | uA | schematic |
| cascade_sndr | model.cascade_sndr_db | >= 80 | 80.85 | 81.22 | 79.73 | 80.23 | dB | model, with block figures from int1_ota and int1_sc extracted, the rest schematic |
| cascade_x3 | model.cascade_x3_peak_v | <= 1 | 0.4602 | 0.443 | 0.4519 | 0.466 | V | model, with block figures from int1_ota and int1_sc extracted, the rest schematic |
| cascade_x4 | model.cascade_x4_peak_v | <= 1 | 0.4008 | 0.3683 | 0.3791 | 0.4246 | V | model, with block figures from int1_ota and int1_sc extracted, the rest schematic |
| int2_pm_p1_cascade | int2.pm_p1_cascade_deg | >= 45 | 90.07 | 94.09 | 95.68 | 87.5 | deg | schematic |
| int2_cm_pm_p1_cascade | int2.cm_pm_p1_cascade_deg | >= 45 | 94.72 | 96.89 | 97.9 | 93.98 | deg | schematic |
| stage2_nonoverlap | clkgen.stage2_nonoverlap_ns | >= 0.8 <= 3 | 1.4 | 1.511 | 1.989 | 1.377 | ns | schematic |
| x2_hold_margin | clkgen.x2_hold_margin_ns | >= 0.8 | 0.8303 | 0.8607 | 1.182 | 0.846 | ns | schematic |
| cascade_whole_x3 | cascade_whole.x3_peak_v | <= 1 | 0.4642 |  |  |  | V | int1_ota and int1_sc extracted, the rest schematic |
| cascade_whole_x4 | cascade_whole.x4_peak_v | <= 1 | 0.2496 |  |  |  | V | int1_ota and int1_sc extracted, the rest schematic |
| cascade_dout2 | cascade_whole.dout2_toggles | >= 1 | 103 |  |  |  | edges | int1_ota and int1_sc extracted, the rest schematic |
| cascade_gain_error | cascade_whole.gain_error_pct | >= -2 <= 2 | 0.4284 |  |  |  | % | int1_ota and int1_sc extracted, the rest schematic |
| cascade_power | cascade_whole.power_mw | <= 8 | 7.992 |  |  |  | mW | int1_ota and int1_sc extracted, the rest schematic |
| single_loop_power | power.power_mw | <= 5.907 | 5.917 |  |  |  | mW | int1_ota and int1_sc extracted, the rest schematic |
| standin_bits | standin.bit_differences | <= 0 | 0 |  |  |  | bits | int1_ota and int1_sc extracted, the rest schematic |
| standin_x1_steps | standin.x1_step_difference_mv | <= 1 | 0.3628 |  |  |  | mV | int1_ota and int1_sc extracted, the rest schematic |
| standin_x2_steps | standin.x2_step_difference_mv | <= 1 | 0.722 |  |  |  | mV | int1_ota and int1_sc extracted, the rest schematic |

## Planted faults

`signoff run` applies each patch in `tests/faults/` to a copy of the project, rebuilds the
layout where the patch touches it, and reruns the check that the patch must fail.

| Fault | Slip | Check it must fail | Result |
| --- | --- | --- | --- |
| `bias_resistor` | the bias block's cascode resistor XRP at a tenth of its length, so VBPC sits about 58 mV below VBP | ota1_gain in `signoff/iglisma.toml` | caught: OTA1's gain falls to 51.0 dB (ss_hot) to 52.9 dB, against the 60 dB row |
| `half_tail` | OTA1's tail device at half its width, in the schematic and the layout script | int1_slew in `signoff/iglisma.toml` | not caught: the extracted int1 still slews 102.81 V/us at ss_hot, just above the 102 V/us row, because the design has about 1.7 times the row's slew. It is a listed miss in `signoff/pending` |
| `open_unit` | one Ci1 unit's top-plate via left out of the layout script | LVS in `signoff/int1.toml` | caught: the layout no longer matches the schematic |
| `bias_long_resistor` | the bias block's cascode resistor XRP at three times its length, so VBPC sits 1.66 V below VBP and both OTAs lose the top of their swing | model_transfer in `signoff/iglisma.toml`, on the `transfer` testbench | caught: the model misses the int1 testbench's sagging transfer fraction by 0.00468 at ss_cold and 0.00436 at ss_hot (row 0.001; 0.00093 at tt and 0.00025 at ff_hot; 0.00015 to 0.00020 unpatched) |
| `int3_x2_branch` | int3's x2 branch drawn with units of twice the area, so stage 1's error no longer cancels | int3_x2_ratio in `signoff/iglisma.toml`, on the `int3` testbench | caught: the branch reads 0.366 to 0.371 against 0.1875 +- 1%; on the model with that ratio the cascade fell from 79.4 to 59.0 dB at tt |
| `sinc3_narrow_integrators` | the decimator's integrators and combs one bit too narrow (15 bits) | decimator_bench in `signoff/iglisma.toml` | caught: 133 mismatched words |

The figures are from the CI run named under Results.

## Commands

You need ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3, KLayout's
Python module in `$PYTHON_EXE`, Magic and Netgen, Verilator and Icarus
Verilog, Yosys and OpenROAD for the decimator, and `signoff`, the sign-off
command of this machine. Every target that runs Python first installs the
packages of `requirements.txt` with pip, once for each change of that list.
Only a last line of `SIGNOFF PASS` from `signoff run` means the design is
signed off; `SIGNOFF OPEN` means every failure is on the list in
`signoff/pending`.

| Command | What it does |
| --- | --- |
| `make run` | draws int1, converts one period of a -3 dBFS sine at 250 kHz on transistors at tt (int1 extracted) and plots the sinc2-decoded output and both integrator outputs to `build/run/converted_sine.png`, in about two and a half minutes on one core (145 s in a fresh clone on 2026-12-25, beside two other simulator runs) |
| `make test` | runs what CI runs: the measurement tests (pytest), the int1 layout script and `signoff run` on every configuration in `signoff/` |
| `make plots` | draws the datasheet's curves from the last sign-off run into `doc/plots` |
| `make model-ratios` | the ideal loop's peak SNDR at the specification's capacitor ratios and at the two alternatives of the model_sndr attempts 2 and 3 |
| `make gain-error` | a DC record at ff_hot and the fit of the first integrator's coefficients to its x1 (`doc/runs/gain-error.md`) |
| `make decimator` | runs the decimator's two Icarus testbenches and its OpenROAD flow outside signoff |
| `make spectrum` | a 4198-cycle transistor record at tt and the SNDR of its last 4096 decisions, about three hours (`doc/runs/spectrum.md`) |

CI calls `.ci/run`, which installs the Python packages, runs `make test` and
prints `signoff/pending`. The CI run named under Results took 36 minutes on
eight cores (2174 s), over the 35 minutes that the project aims at with the
cascade, and its testbench and fault runs add up to 11,262 s of simulator
time, inside the 12,000 s allowed with the cascade's parts. A second run on
commit 240b4a5, with the same netlists, took 37 minutes (2220 s) and
11,625 s, so a two-core machine needs about 100 minutes. The cascade's transistor record takes 13
minutes and started 19 minutes into the run, which set the wall time; the
miss is listed in `signoff/pending`. The whole-modulator records (swing,
dcgain, overload, ramp, power, the agreement record and the cascade record)
take most of the sum, each single-loop cycle costing about 1.3 s and each
cascade cycle about 4 s. `doc/runs/ci-time.md` records where the time goes.

## Top cell

| Port | Direction | Level | Notes |
| --- | --- | --- | --- |
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | core supply of the three output level shifters only |
| INP, INN | in | common mode at VCM | full scale +-0.85 V differential |
| VREFP, VREFN | in | 1.925 V, 1.075 V | reference, 0.85 V apart around VCM |
| VCM | in | 1.50 V | input common mode and both OTAs' output common mode |
| IREF | in | 20 uA | bias current into the pin |
| CLK | in | 0 to VDD | 20 MHz, 50% duty, high for phase 1 |
| DOUT | out | 0 to VDDD | bitstream, high for v = +1 |
| CLKO | out | 0 to VDDD | CLK for the decimator, which samples DOUT on its falling edge |
| MODE | in | 0 to VDD | high for the 2-2 cascade, low for the single loop with stage 2 off |
| DOUT2 | out | 0 to VDDD | stage 2's bitstream, high for v2 = +1, low while MODE is low; sampled with DOUT |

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
| Third integrator | `ip/int3.spice` | cascade mode's stage 2: OTA2's topology at half its current, x2 (15), v1 (2) and v2 (16) branches on an 80-unit Ci3 of 25 fF units, MODE low turns its bias off and holds its outputs at VCM |
| Fourth integrator | `ip/int4.spice` | as int2, at a third of OTA2's current, c4 = 0.6 and a4 = 0.24 on a 25-unit Ci4 |
| Second stage | `ip/stage2.spice` | int3, int4, a second comparator on x4, stage 1's phases through clkgen's gated driver with MODE as its enable, R1_2 and R0_2 from the decision gated by MODE, DOUT2 through a level shifter |

The single-loop testbenches place `iglisma_single` (`ip/iglisma_single.spice`),
the top cell as it was signed off before the cascade, with stage 2 left out.
With MODE low stage 2 is static and puts a few femtofarads on stage 1's nets,
while on transistors it doubles the time of a whole-modulator cycle, which
the CI budget cannot carry for every record. The power testbench and the
cascade record place `iglisma` with stage 2 on transistors, and the
`standin` testbench checks the two against each other: a 50-cycle record at
-3 dBFS at tt must give the same DOUT, and every cycle's x1 and x2 steps must
agree within 1 mV. Every device carries the reason for its size beside it. Wire loads that the
schematics estimate are capacitors named `cw_*`. The first integrator is
drawn, so its cells carry no estimate and are simulated from their
extracted layout. The timing and the sizing
budgets are explained in `doc/design-notes.md` and `doc/design_review.rst`.

## Layout

The first integrator is drawn as its two leaf cells by one KLayout script,
`ip/layout/int1.py`, which places the kit's PCells (nmosHV, pmosHV, cmim,
ntap1, ptap1) and writes `build/gds/int1_ota.gds` and `build/gds/int1_sc.gds`.
`make gds` runs it. `int1` itself stays the two-instance level in
`ip/int1.spice`, so the int1 testbench's loop-gain probe still sits between
the amplifier and its network.

| Cell | Size | Matching |
| --- | --- | --- |
| `int1_ota` | 50.2 um x 143.3 um | input pair as a 2 x 2 cross-coupled quad with tail quarters at the row ends, folding sources as a 2 x 2 common centroid, sinks in ABBA order |
| `int1_sc` | 240.0 um x 230.2 um | Cs1 and Ci1 from 32 units of 0.25 pF in one common-centroid array, P and N alternating, Cs1 in the middle, a ring of 28 dummy units, the same two stubs on every unit |

![int1_ota](doc/plots/int1_ota.png) ![int1_sc](doc/plots/int1_sc.png)

`make layout-plots` draws the two pictures. `make gds` also extracts both
cells with `ip/layout/extract.py`: Magic with the kit's rules, capacitance
only, with each transistor's parallel fingers written as one device of ng
fingers (int1_ota's 108 fingers as 11 devices, int1_sc's 72 as 36) and the
inner nets named as in the schematic, into `build/pex/`. `signoff run
signoff/int1.toml` checks both cells with the kit's DRC deck and with LVS,
checks that netlist against the schematic and against Magic's own
capacitance, and holds OTA1's DC gain on it in `bench/ota1.spice` to 60 dB.
In `signoff/iglisma.toml` the two cells carry their layout and that netlist,
so every int1 row is judged on the extracted cells.
`doc/runs/int1-extracted.md` compares schematic and extracted figures.

## Testbenches

The testbenches are plain ngspice decks in `bench/`. `signoff` supplies the
models, the corner and the cells, and judges the figures that the decks and
their Python post-processing print.

| Testbench | What runs | Figures |
| --- | --- | --- |
| `ota1` | OTA1 alone in a DC feedback servo, one operating point and an AC analysis | gain_db |
| `int1` | int1 built from its two cells with Tian probes between them, with the bias, the clock generator and int2 as its load; one transient of steps that holds phase 2 and then phase 1, and the loop gains in each held phase | gain_db, pole_mhz, pm_deg, cm_pm_deg, pm_p1_deg, cm_pm_p1_deg, slew_v_per_us, rc_mhz, transfer fractions, kick_mv |
| `offset` | OTA1 in unity feedback with its clocked CMFB, six clock periods from an operating point, 30 fixed-seed mismatch samples at tt | offset_mv |
| `int2` | int2 built from its two cells with Tian probes, with the bias, the clock generator and the comparator as its load, as for int1; the phase-1 loop gains again with int3's x2 branch sampling x2, as in cascade mode | gain_db, pole_mhz, pm_deg, cm_pm_deg, pm_p1_deg, cm_pm_p1_deg, pm_p1_cascade_deg, cm_pm_p1_cascade_deg, slew_v_per_us, rc_mhz |
| `swing` | whole modulator from a supply ramp, 0.6 V at 250 kHz, four signal periods after 20 start-up cycles | int1_peak_v, int2_peak_v, DOUT timing |
| `dcgain` | whole modulator at +0.5 V, then -0.5 V, sinc2-decoded and compared with the applied 1.0 V | gain_error_pct, with the pin difference beside it |
| `ramp` | whole modulator on a slow ramp, sliding sinc2 of 40, judged over +-0.6 V | inl_pct_fs |
| `power` | whole modulator converting, supply current over one signal period of 80 cycles, with stage 2 on transistors and MODE low | power_mw |
| `overload` | whole modulator at -0.5 V, 40 cycles at +1.02 V (1.2 times full scale), then -0.5 V for 240 cycles | recovery_cycles, the integrator peaks |
| `clkgen`, `comparator`, `lshift` | each block on its own; the level shifters drive a kit flip-flop on VDDD; the clock generator also drives stage 2's gated drivers | non-overlap, comparator delay, capture errors, setup, hold, thin-gate voltage, stage 2's non-overlap and x2 hold margin |
| `model` | at the corner: the int1, int2, offset and `range` testbenches, a cmim value, the capacitor ratios read from the netlist, then the loop model in Verilator; then the int3 and comparator testbenches and the loop model with its second stage | sndr_db, gain_error_pct, unity_clip_count, unity_sndr_drop_db, int1_peak_v, int2_peak_v, the eight +-3% vertices; cascade_sndr_db of the combined bitstream (nominal and +-3% stage-1 ratios, eight tones), cascade_x3_peak_v and cascade_x4_peak_v over 65536 cycles at 0.6 V |
| `transfer` | at the corner: the int1 and `range` testbenches and a cmim value, then the model's transfer fractions at the int1 testbench's four steps | fraction_error |
| `agreement` | at the corner: the int1, offset and `range` testbenches, then 120 cycles of the swing stimulus on transistors, whose DOUT and sampled input drive the model's integrators from the same start state | int1_peak_err_pct |
| `int3` | int3 and int4 from their cells with Tian probes, stage 1's x2 as a source and ideal v1 and v2 selects, the comparator on x4; one transient of steps with MODE rising, then phase 2 and phase 1 held | gain_db, pole_mhz, phase margins of both OTAs in both phases and of their CM loops, slew_v_per_us, rc_mhz, the five settled ratios, mode_off_ua |
| `cascade_whole` | whole modulator at tt in cascade mode, stage 2 on transistors: MODE rises 3.3 cycles in, +0.6 V (-3 dBFS) to cycle 90, then -0.6 V to cycle 170; each level from cycle 20 and 10 cycles after the step decoded as the mean of every sinc2 of length 20 of y (0.33% at most on the ideal cascade) | gain_error_pct, x3_peak_v, x4_peak_v, dout2_toggles, power_mw, wakeup_ns and wakeup_cycles |
| `standin` | 50 single-loop cycles at -3 dBFS, once on `iglisma` with stage 2 on transistors and MODE low and once on `iglisma_single` | bit_differences, x1_step_difference_mv, x2_step_difference_mv |
| `decimator` | `rtl/sinc3.sv` in Icarus on an 8000-bit model stream and a full-scale stream against a Python decimation, and a reset test | failures, unknown_outputs |
| `decimator_flow` | the kit's OpenROAD flow on `rtl/sinc3.sv`, slow and fast corners with a 5% derate | violations, setup_slack_ns, hold_slack_ns |

Whole-modulator testbenches use `bench/lib/modulator.spice`, which ramps every
supply, reference and bias from zero and feeds the inputs through 100 Ohm,
the references and VCM through 10 Ohm and CLK through 50 Ohm with 0.5 ns
edges.

The Python in `measure/` reads their waveform records: it samples DOUT on
each falling edge of CLKO, decodes it with sinc2 filters and computes the
gain error, the ramp's deviation from its best-fit line and the integrator
swings. `python3 -m measure.results build/signoff/iglisma/spec/values.csv`
writes the results table above from a sign-off run.

## Loop model and decimator

`model/iglisma.sv` is a real-number model of the loop, one clock cycle a
step, with each integrator's charge transfer (feedthrough jump, slew, then
linear settling at the loop-gain crossover in series with the switch time
constant), finite-gain leakage, incomplete sampling, OTA1's offset, the OTAs'
output limits and kT/C noise from a fixed seed. `measure/model.py` runs it in
Verilator (Icarus gives the same bits, about 15 times slower, with `--engine
icarus`) and `measure/sndr.py` measures SNDR: eight coherent tones at odd bins
161 to 175 of 65536, a 4-term Blackman-Harris window, noise from bin 4 to
the band edge. `measure/modelbench.py` is the `model`, `transfer` and
`agreement` testbenches, and `measure/ratios.py` reads a1, c2 and a2 from the netlist.
`rtl/sinc3.sv` is the decimator, described with its ports in
`doc/datasheet.md`.

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI
prints.
