OTA1 alone in a DC feedback servo
.include $ROOT/ip/bias.spice

* One operating point and one AC analysis, with no switches. Each output is fed back through
* 1 GOhm and 1 F to the input that opposes it, which closes the loop at DC and opens it far
* below 100 Hz. An ideal common-mode servo drives CMC. The AC source lies between each filter and
* its input, so gain_db is OTA1's open-loop differential gain at 100 Hz. The bias block is
* included as a source of the bench, from its schematic, because it has no layout.
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbp vbpc vbn vbnc bias

xota vdd 0 inp inn outp outn cmc vbp vbpc vbn vbnc int1_ota

* load of the integrator's feedback network, as in the offset testbench
cload_p outp 0 1p
cload_n outn 0 1p

* differential servo: OUTP - OUTN = A (INP - INN), so OUTN returns to INP and OUTP to INN
rfb_p outn fbp 1g
cfb_p fbp 0 1
vin_p inp fbp dc 0 ac 0.5
rfb_n outp fbn 1g
cfb_n fbn 0 1
vin_n inn fbn dc 0 ac -0.5

* common-mode servo: CMC above VBN pulls the outputs down, so CMC rises with the output CM
bcmc cmc 0 v = v(vbn) + 10 * ((v(outp) + v(outn)) / 2 - 1.5)

.nodeset v(outp)=1.5 v(outn)=1.5 v(fbp)=1.5 v(fbn)=1.5

.control
op
let out_cm = (v(outp) + v(outn)) / 2
let in_diff_mv = 1e3 * (v(inp) - v(inn))
echo "ota1: output CM $&out_cm V, input difference $&in_diff_mv mV at the operating point"
ac lin 1 100 100
let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(a)
print gain_db
.endc
.end
