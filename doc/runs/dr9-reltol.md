# DC gain of OTA1 against the simulator tolerance

The int1 testbench takes OTA1's DC gain by AC analysis, as vout/vsum at 100 Hz, after an operating point that reproduces the held phase 2 of its own transient. The testbench runs at reltol 1e-4, where ngspice accepts a summing-node error of about 0.15 mV. That is more than the 0.1 mV by which a 0.2 V output step moves the summing node at 60 dB, so the gain is taken by AC, and gain_db must not depend on the tolerance. The design review asks for one recorded run in which gain_db agrees within 0.5 dB between reltol 1e-4 and 1e-6.

## What was run

The int1 testbench was run at tt (3.3 V, 27 C) on the schematics of bias, clkgen, int1 and int2. It was run once as it stands, at reltol 1e-4, and once from a copy whose only change is reltol in the `.options` line. `make dr9` writes that copy to build/dr9/int1-reltol.spice and runs it with the configuration kept next to this record (`dr9-reltol.toml`).

The copy could not be run at reltol 1e-6 or 1e-5. At both, the first operating point fails because dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all fail, so those runs give no figure. The tightest tolerance tried with which the whole testbench runs is 2e-5, and the copy runs at 2e-5. At 2e-5 the held-state operating points also need the testbench's itl1=500, because one of the phase 2 operating points fails with the default 100 iterations. One more attempt at 1e-6 was made with the twenty 1 GOhm tie resistors of the testbench set to 100 MOhm. It got through the transient and the first phase 2 operating point, but the corrected operating point failed, so it gives no figure either.

To rerun the check, run these from the project root:

    make dr9
    signoff sim signoff/iglisma.toml int1 --corner tt

The first command runs the copy at 2e-5. The second runs the testbench itself at 1e-4.

## Results

| reltol | gain_db | pole_mhz | pm_deg | pm_p1_deg | cm_pm_deg |
| --- | --- | --- | --- | --- | --- |
| 1e-4 (testbench) | 76.5568 | 200.401 | 81.5332 | 79.0651 | 92.2619 |
| 2e-5 (copy) | 76.5568 | 200.403 | 81.5335 | 79.065 | 92.262 |

These are schematic runs at tt without the wire-load estimates of int1_sc, which the drawn integrator replaces.

## OTA1 alone at reltol 1e-6

Because the integrator testbench has no operating point at 1e-6, OTA1 was also run alone in a DC feedback servo (`bench/ota1.spice`). Each output returns to the opposing input through 1 GOhm and 1 F, an ideal servo holds the output common mode at 1.5 V through CMC, and the gain is taken by AC analysis at 100 Hz. The testbench has no switches and one operating point, which converges at 1e-6. `make dr9` also writes a copy of it at reltol 1e-6 to build/dr9/ota1-reltol.spice and runs it with `dr9-servo.toml`. All three runs below are at tt on the schematic, with the wire-load estimates of int1_sc removed as in the drawn integrator.

| Run | reltol | gain_db |
| --- | --- | --- |
| OTA1 servo, copy | 1e-6 | 76.5277 |
| OTA1 servo | 1e-4 | 76.5275 |
| int1 testbench | 1e-4 | 76.5568 |

The servo at 1e-6 and the integrator testbench at 1e-4 differ by 0.03 dB, inside the 0.5 dB allowed. The servo itself moves by 0.0002 dB between 1e-4 and 1e-6.

## Conclusion

Between reltol 1e-4 and 2e-5, gain_db agrees to 0.0001 dB, far inside the 0.5 dB allowed, and the loop figures agree within 0.001. Only the transient figure slew_v_per_us moves noticeably, from 247.7 to 250.6 V/us. The integrator testbench itself still has no operating point at 1e-6 or 1e-5. OTA1 alone in the servo does, and its gain at 1e-6 is within 0.03 dB of the integrator testbench's figure at 1e-4, so the gain that the testbench reports does not depend on its tolerance.
