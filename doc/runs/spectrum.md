# Transistor spectrum at tt

`make spectrum` runs `bench/spectrum.spice` through `doc/runs/spectrum.toml`:
the whole modulator at tt, int1_ota and int1_sc extracted (capacitance only)
and the other blocks from their schematics, converting a -6 dBFS tone
(0.426 V peak differential) at bin 11 of 4096 (53.7 kHz) for 4198 cycles
after the supply ramp. Its post-processing reads DOUT at each falling edge of
CLKO, leaves out the first 100 decisions and takes the SNDR of the last 4096
the same way as the model bench: a 4-term Blackman-Harris window, the tone's
nine bins as signal, and bins 4 to 51 less those as noise.

The run started on 2026-12-23 at 23:43 and ended on 2026-12-24 at 03:03, on
one ngspice thread that shared the machine with other runs for most of that
time. It was launched before the configuration gained its `post` line, so
the post-processing was run on its record afterwards with
`python3 -m measure.post spectrum --skip 100 --dir build/spectrum/spec/spectrum/tt`:

| Figure | Transistors | Model at the model testbench's tt parameters, same tone and record, seeds 1 to 8 |
| --- | --- | --- |
| SNDR, 250 kHz band | 58.19 dB | 57.86 to 63.04 dB, mean 60.46 dB |
| share of ones | 0.5 | |

With only 39 noise bins a single 4096-point record scatters by a few dB, as
the model's eight seeds show, so this record confirms the level of the
model's figure and no more. The 65536-point, eight-tone figure of the
model bench is the one the specification judges.
