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
| VDDD | supply | 1.08 to 1.32 V | supply of the two output level shifters |
| INP, INN | input | common mode at VCM | differential input, full scale +-0.85 V |
| VREFP, VREFN | input | 1.925 V and 1.075 V | reference, 0.85 V apart about VCM |
| VCM | input | 1.50 V | input common mode and both OTAs' output common mode |
| IREF | input | 20 uA into the pin | bias current, sunk to VSS by the bias block |
| CLK | input | 0 to VDD, 20 MHz, 50 % duty | sampling clock, phase 1 while high |
| DOUT | output | 0 to VDDD | bitstream, high for v = +1 (x2 positive at the decision) |
| CLKO | output | 0 to VDDD | CLK for the decimator |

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
(capacitance only) and the other blocks are simulated from their schematics.
`make results` writes it from the last sign-off run.

## Typical curves

A -3 dBFS sine at 250 kHz on transistors at tt (the swing testbench), with
DOUT decoded by a sinc2 of 16 and both integrator outputs:

![converted sine](plots/converted_sine.png)

The sinc2-decoded output of a slow ramp across +-0.6 V at tt, less its
best-fit line:

![ramp deviation](plots/ramp_error.png)

SNDR over input amplitude on the loop model with the block parameters at tt,
as the model bench measures it (the mean over eight tones near 50 kHz), for
the three capacitor mismatch cases and for unity coefficients clipped at the
OTAs' measured output range:

![model SNDR](plots/model_sndr.png)

The model's output spectrum at -4 dBFS:

![model spectrum](plots/model_spectrum.png)

`make plots` draws these four from the last sign-off run.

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
that corner's own block testbenches: OTA gain, loop-gain crossover, slew and
switch time constant from the int1 and int2 testbenches, OTA1's systematic
offset, the OTAs' output ranges and OTA1's noise from a DC servo, and a1, c2
and a2 from the netlist, with the kit's cmim value at the corner. OTA1's noise
is an estimate from a noise analysis at the held operating point, because
ngspice has no periodic noise analysis. The `agreement` testbench checks the
model against transistors by replaying the transistors' own DOUT into the
model's integrators over one signal period.

## Limits not met

Every figure not yet met, and every part of the specification not yet built,
is listed in `signoff/pending`, which CI prints.
