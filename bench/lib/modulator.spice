* Modulator harness

* The including deck drives inp_src and inn_src from in_cm and places the modulator as xdut
* right after this file, as iglisma_single or as iglisma with MODE and DOUT2. Every supply,
* reference and bias ramps up together from zero, and the transient runs with uic, so the
* circuit starts with every capacitor uncharged.

* Integrate with ngspice's default trapezoidal method at reltol 2e-3. On a DC record at
* ff_hot the first integrator's fitted terms lie within 0.02 % of gain and 0.05 mV of kick of
* the same record at reltol 1e-5, for three quarters of the Newton iterations of reltol 1e-3.
* Shunt every node to ground through 1 TOhm. Without it the DC gain run at ss_cold on the
* extracted int1 stopped on a too-small time step during the supply ramp. Gear integration
* also got through, but did not finish a run in 30 minutes.
.options rshunt=1e12 reltol=2e-3
.param tramp=0.5u tclk=1u period=50n
.param vcm=1.5 vrefp=1.925 vrefn=1.075

* supplies
* VDD has 100 pF of decoupling with 1 Ohm in series, as a supply pin on the chip has.
* Without it the overload record at ss_cold, with int1's fingers merged, stopped on a
* too-small time step at VDD during the overload; with the capacitor alone the ramp record
* at tt stopped the same way in its fifth cycle.
vsup vdd_src 0 pwl(0 0 {tramp} {vdd})
rsup vdd_src vdd 0.5
cdec vdd vdec 100p
resr vdec vss 1
vsupd vddd_src 0 pwl(0 0 {tramp} {vddd})
rsupd vddd_src vddd 0.5
vgnd vss 0 0

* references and common mode, 10 ohm each
vrefp_src refp_src 0 pwl(0 0 {tramp} {vrefp})
rrefp refp_src refp 10
vrefn_src refn_src 0 pwl(0 0 {tramp} {vrefn})
rrefn refn_src refn 10
vcm_src cm_src 0 pwl(0 0 {tramp} {vcm})
rcm cm_src cm 10

* bias current into the pin
iref 0 iref pwl(0 0 {tramp} 20u)

* clock, 50 ohm with 0.5 ns edges
vclk clk_src 0 pulse(0 {vdd} {tclk} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src clk 50

* inputs, 100 ohm per side, each a differential source on a ramped common mode
vin_cm in_cm 0 pwl(0 0 {tramp} {vcm})
rinp inp_src inp 100
rinn inn_src inn 100

* decimator side: a kit flip-flop's clock and data pins, about 5 fF each
cload_dout dout vss 5f
cload_clko clko vss 5f
