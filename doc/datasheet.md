# Iglisma datasheet

Iglisma is a fully differential, second-order, switched-capacitor delta-sigma
modulator with a 1-bit quantizer on IHP SG13G2, for the capacitive and
ultrasonic channels of a sensor chip. It samples at 20 MHz with an
oversampling ratio of 40 for a 250 kHz band, runs from a 3.0 to 3.6 V supply
between -20 and 85 C, and converts a differential input of up to 0.85 V
(its full scale, set by VREFP - VREFN). Its bitstream DOUT and a copy of its
clock CLKO leave on the 1.2 V core supply, and a sinc3 decimator in
synthesisable SystemVerilog turns them into 17-bit words at 500 kHz.

Both integrators are delaying (Boser-Wooley). The first integrator samples
the input on Cs1 = 1 pF and integrates on Ci1 = 3 pF (a1 = 1/3), the second
samples x1 on 0.6 pF and the reference on 0.4 pF and integrates on 1.5 pF
(c2 = 0.4, a2 = 0.267). These scaled coefficients keep both integrator
outputs inside +-1 V at a -3 dBFS input, where unity coefficients would
drive the OTAs into their output limits. The noise transfer function is
(1 - z^-1)^2, and the signal reaches DOUT two cycles late.

## Pins

| Pin | Direction | Level | Use |
| --- | --- | --- | --- |
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | supply of the three output level shifters |
| INP, INN | input | common mode at VCM | differential input, full scale +-0.85 V |
| VREFP, VREFN | input | 1.925 V and 1.075 V | reference, 0.85 V apart about VCM |
| VCM | input | 1.50 V | input common mode and both OTAs' output common mode |
| IREF | input | 20 uA into the pin | bias current, sunk to VSS by the bias block |
| CLK | input | 0 to VDD, 20 MHz, 50 % duty | sampling clock, phase 1 while high |
| DOUT | output | 0 to VDDD | bitstream, high for v = +1 (x2 positive at the decision) |
| CLKO | output | 0 to VDDD | CLK for the decimator |
| MODE | input | 0 to VDD | high for the 2-2 cascade, low for the single loop |
| DOUT2 | output | 0 to VDDD | stage 2's bitstream in cascade mode, low while MODE is low |

Drive the references and VCM from sources of 10 Ohm or less and each input
from 100 Ohm or less, which is what every testbench uses. DOUT changes within
12 ns of the rising edge of CLK, so sample it on the falling edge of CLKO, as
the decimator does.

## Operating corners

Every row of the specification is judged at four corners. IREF is held at
20 uA, so speed is lowest at ss_hot and headroom lowest at ss_cold.

| Corner | MOS | Passives | VDD | Temperature | VDDD |
| --- | --- | --- | --- | --- | --- |
| tt | typical | typical | 3.3 V | 27 C | 1.2 V |
| ss_cold | slow | worst case | 3.0 V | -20 C | 1.08 V |
| ss_hot | slow | worst case | 3.0 V | 85 C | 1.08 V |
| ff_hot | fast | best case | 3.6 V | 85 C | 1.32 V |

## Performance

The table in the README, `Results`, gives every row of the specification at
every corner, with the run that made it and the netlist it was simulated on:
the first integrator's two cells are extracted from their layout
(capacitance only, each transistor's parallel fingers merged) and the other
blocks are simulated from their schematics.
`make results` writes it from the last sign-off run. The main figures of
that run (CI's script on a clean clone of commit 4842c83, 2026-12-25) are
these, the range being over the four corners.

| Figure | Value | Source |
| --- | --- | --- |
| peak SNDR in the 250 kHz band, worst of nominal and +-3% coefficients | 59.78 dB (ss_cold) to 59.96 dB (ff_hot), below the 60 dB row at every corner | model, block figures from each corner |
| peak SNDR, nominal coefficients | 60.20 to 60.69 dB | model |
| gain error, sinc2-decoded +-0.5 V against 1.0 V | 0.10% to 0.51% | transistors, int1 extracted |
| gain error, the same on the model, worst of +-3% coefficients | 0.02% to 0.49% | model, with the phase 1 kick |
| integrator peaks at 0.6 V, 250 kHz, four signal periods (x1, x2) | 0.74 to 0.83 V, 0.41 to 0.60 V | transistors, int1 extracted |
| integrator peaks at 0.6 V, 250 kHz, 65536 cycles (x1, x2) | 0.84 V, 0.60 to 0.61 V | model |
| ramp deviation from its best-fit line, +-0.6 V, tt | 0.42% of full scale | transistors, int1 extracted |
| input offset, mean +- 3 sigma of 30 samples, tt | -4.4 to 4.2 mV | transistors, OTA1 extracted |
| recovery from 40 cycles at 1.2 times full scale (tt, ss_cold) | 128 and 106 cycles | transistors, int1 extracted |
| supply power, converting, tt | 5.91 mW | transistors, int1 extracted |
| model against transistors, x1 peak over one signal period | 0.22% to 0.85% | transistors replayed on the model |
| decimator timing, 5% derate | setup slack 9.64 ns (slow), hold slack 0.11 ns (fast), no routing violation | OpenROAD flow |

The four-period swing figures move by several percent with the window that
they are read over, because the loop's bit pattern is chaotic. The same
record read from cycle 20 or from cycle 100 differs by up to 6% in x1 and 16%
in x2 (`doc/runs/ci-time.md`). The model's long-run peaks bound them.

Every row at every corner, from the same run (the last column says which
netlist or view was simulated):

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| ota1_gain | int1.gain_db | >= 60 | 76.56 | 76.63 | 74.78 | 75.19 | dB | int1_ota and int1_sc extracted, the rest schematic |
| ota1_gain_stretch | int1.gain_db | >= 70 (stretch) | 76.56 | 76.63 | 74.78 | 75.19 | dB | int1_ota and int1_sc extracted, the rest schematic |
| int1_pole | int1.pole_mhz | >= 80 | 166.5 | 167.7 | 143.9 | 162.5 | MHz | int1_ota and int1_sc extracted, the rest schematic |
| int1_slew | int1.slew_v_per_us | >= 102 | 201.5 | 189.1 | 178.4 | 210.9 | V/us | int1_ota and int1_sc extracted, the rest schematic |
| int1_switch_rc | int1.rc_mhz | >= 80 | 977.8 | 689.5 | 565 | 1181 | MHz | int1_ota and int1_sc extracted, the rest schematic |
| int1_pm | int1.pm_deg | >= 60 | 83.64 | 86.63 | 87.75 | 82.02 | deg | int1_ota and int1_sc extracted, the rest schematic |
| int1_cm_pm | int1.cm_pm_deg | >= 45 | 99.79 | 98.18 | 98.67 | 101.5 | deg | int1_ota and int1_sc extracted, the rest schematic |
| offset | offset.offset_mv | >= -8 <= 8 (3sigma, 30 samples) | -4.423 to 4.15 |  |  |  | mV | int1_ota extracted, the rest schematic |
| int2_pm | int2.pm_deg | >= 60 | 92.7 | 97 | 98.34 | 90.73 | deg | schematic |
| int2_cm_pm | int2.cm_pm_deg | >= 45 | 89.02 | 91.03 | 90.19 | 87.68 | deg | schematic |
| swing_int1 | swing.int1_peak_v | <= 1 | 0.7816 | 0.7354 | 0.7602 | 0.8335 | V | int1_ota and int1_sc extracted, the rest schematic |
| swing_int2 | swing.int2_peak_v | <= 1 | 0.452 | 0.4052 | 0.4615 | 0.5977 | V | int1_ota and int1_sc extracted, the rest schematic |
| gain_error | dcgain.gain_error_pct | >= -2 <= 2 | 0.4094 | 0.2001 | 0.09541 | 0.514 | % | int1_ota and int1_sc extracted, the rest schematic |
| transfer | ramp.inl_pct_fs | <= 1 | 0.4217 |  |  |  | % FS | int1_ota and int1_sc extracted, the rest schematic |
| power | power.power_mw | <= 8 | 5.906 |  |  |  | mW | int1_ota and int1_sc extracted, the rest schematic |
| model_sndr | model.sndr_db | >= 60 | 59.95 | 59.78 | 59.91 | 59.96 | dB | model, with block figures from int1_ota and int1_sc extracted, the rest schematic |
| model_sndr_stretch | model.sndr_db | >= 64 (stretch) | 59.95 | 59.78 | 59.91 | 59.96 | dB | model, with block figures from int1_ota and int1_sc extracted, the rest schematic |
| model_gain_error | model.gain_error_pct | >= -2 <= 2 | 0.2334 | 0.0385 | 0.0193 | 0.4872 | % | model, with block figures from int1_ota and int1_sc extracted, the rest schematic |
| model_agreement | agreement.int1_peak_err_pct | <= 10 | 0.789 | 0.6074 | 0.2156 | 0.8497 | % | transistors against the model, int1_ota and int1_sc extracted, the rest schematic |
| unity_clipping | model.unity_clip_count | >= 1 | 7376 | 6555 | 1.229e+04 | 7878 | cycles | model, with block figures from int1_ota and int1_sc extracted, the rest schematic |
| unity_sndr_drop | model.unity_sndr_drop_db | >= 3 | 24.76 | 36.73 | 40.41 | 24.78 | dB | model, with block figures from int1_ota and int1_sc extracted, the rest schematic |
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
| model_transfer | transfer.fraction_error | <= 0.001 | 0.0001474 | 0.0002043 | 0.0001799 | 0.00019 |  | model against transistors, int1_ota and int1_sc extracted, the rest schematic |
| clock_nonoverlap | clkgen.nonoverlap_ns | >= 0.8 <= 3 | 1.503 | 1.625 | 2.103 | 1.471 | ns | schematic |
| comparator_delay | comparator.delay_ns | <= 6 | 1.439 | 1.595 | 2.033 | 1.38 | ns | schematic |
| shifter_capture | lshift.capture_errors | <= 0 | 0 | 0 | 0 | 0 | bits | schematic |
| shifter_setup | lshift.setup_ns | >= 0 | 12.87 | 12.83 | 12.78 | 12.87 | ns | schematic |
| shifter_hold | lshift.hold_ns | >= 0 | 25.53 | 25.31 | 25.3 | 25.59 | ns | schematic |
| shifter_thin_gate | lshift.thin_gate_excess_v | <= 0.1 | 0.02861 | 0.03684 | 0.02544 | 0.03621 | V | schematic |

A single 4096-point transistor record at -6 dBFS and tt reads 58.2 dB
(`doc/runs/spectrum.md`), within the scatter that the model shows for a
record that short.

## Typical curves

A -3 dBFS sine at 250 kHz on transistors at tt (the swing testbench of the
same run, int1 extracted), with DOUT decoded by a sinc2 of 16 and both
integrator outputs:

![converted sine](plots/converted_sine.png)

Twelve clock cycles of the same record from cycle 200: x1 and x2, and DOUT
and CLKO on the VDDD side of the level shifters:

![integrators and DOUT](plots/swing_cycles.png)

The sinc2-decoded output of a slow ramp across +-0.6 V at tt (the ramp
testbench of the same run), less its best-fit line:

![ramp deviation](plots/ramp_error.png)

SNDR over input amplitude on the loop model with the block parameters that
the same run's model testbench took at tt, measured as that testbench does
(the mean over eight tones near 50 kHz), for the three capacitor mismatch
cases and for unity coefficients clipped at the OTAs' measured output range:

![model SNDR](plots/model_sndr.png)

The model's output spectrum at -4 dBFS, one tone at bin 163 of 65536, with
the same parameters:

![model spectrum](plots/model_spectrum.png)

`make plots` draws these five from the last sign-off run's records.

The first integrator's two cells as drawn by `ip/layout/int1.py` (int1_ota,
50.2 x 143.3 um, and int1_sc, 240.0 x 230.2 um), from `make layout-plots`:

![int1_ota](plots/int1_ota.png) ![int1_sc](plots/int1_sc.png)

## Decimator

`rtl/sinc3.sv` registers DOUT on the falling edge of CLKO and decimates by 40
with a sinc3 filter. It runs from VDDD on the kit's standard cells.

| Port | Direction | Width | Use |
| --- | --- | --- | --- |
| CLKO | input | 1 | 20 MHz clock from the modulator |
| RST_N | input | 1 | asynchronous reset, active low, released on CLKO's rising edge |
| DOUT | input | 1 | bitstream from the modulator |
| WORD | output | 17 | two's complement, +-64000 at +-0.85 V |
| VALID | output | 1 | high for one CLKO cycle when WORD is new, every 40 cycles |

A word of value W stands for an input of 0.85 V x W / 64000, delayed by the
filter's group delay of 58.5 input cycles plus the modulator's two. VALID
rises four cycles after the last bit of each word. The first two words after
reset are incomplete.

## Loop model

`model/iglisma.sv` steps the loop one clock cycle at a time in real numbers,
and the `model` testbench runs it at each corner with parameters taken from
that corner's own block testbenches: OTA gain and loop-gain crossover from
the int1 and int2 testbenches, slew and switch time constant from the same
two testbenches, OTA1's systematic offset, the OTAs' output ranges and OTA1's
noise from a DC servo, and a1, c2 and a2 from the netlist, with the kit's
cmim value at the corner. OTA1's noise is an estimate from a noise analysis
at the held operating point, because ngspice has no periodic noise analysis:
the white floor at 10 MHz folds in over the phase 2 loop's noise bandwidth,
and the flicker adds its in-band part only (`doc/runs/cascade-sndr-attempt-2.md`). The int1 testbench also gives the
phase 1 kick: after each phase 2, x1 moves back against the DAC's step by
0.7 mV at tt and 1.4 mV at ff_hot, whatever the input. The model adds it to x1
at the start of every phase 1. It takes 0.25% (tt) to 0.5% (ff_hot) off the
effective reference, and it is what sets the modulator's gain error
(`doc/runs/gain-error.md`). The `transfer` testbench compares the
model's transferred charge fractions with the int1 testbench's at four step
sizes, and the `agreement` testbench checks the model against transistors by
replaying the transistors' own DOUT into the model's integrators over one
signal period.

## Cascade mode

With MODE high a second stage converts stage 1's quantization error, and the
decimator is to combine DOUT and DOUT2 as
y[n] = v1[n-2] + 8 (v2[n] - 2 v2[n-1] + v2[n-2]). The logic for it comes
later, so today you combine the two bitstreams yourself. Stage 2 draws
under 0.06 uA with MODE low, and after MODE rises it is in regulation within
284 ns (6 cycles). The figures below are from the CI run named in the README,
on transistors at tt (int1 extracted, the rest schematic) and on the loop
model at every corner.

| Figure | Value | From |
| --- | --- | --- |
| power in cascade mode, +-0.6 V inputs | 7.99 mW | `cascade_whole` testbench, tt |
| gain error of y, sinc2-decoded | 0.43 % | `cascade_whole` testbench, tt |
| x3 and x4 peaks at +-0.6 V | 0.46 V and 0.25 V | `cascade_whole` testbench, tt |
| peak SNDR of y, worst of nominal and +-3 % stage-1 ratios | 79.7 to 81.2 dB | `model` testbench, four corners |
| x3 and x4 peaks over 65536 cycles at 0.6 V and 250 kHz | 0.47 V and 0.43 V at most | `model` testbench, four corners |

## Limits not met

Every figure not yet met, and every part of the specification not yet built,
is listed in `signoff/pending`, which CI prints.
