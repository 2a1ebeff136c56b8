* OTA output range and OTA1 noise in a DC servo
.include $ROOT/ip/bias.spice

* Each OTA's outputs are fed back through 1 GOhm and 1 F to the input that opposes it, with a
* target source in the path, so the output difference follows the target while the gain holds.
* An ideal common-mode servo drives CMC. The output range is where the gain at 100 Hz has fallen
* 20 dB below its value at zero output.
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbp vbpc vbn vbnc bias

* OTA1 with the integrator's feedback load
xota1 vdd 0 inp1 inn1 outp1 outn1 cmc1 vbp vbpc vbn vbnc int1_ota
cload1_p outp1 0 1p
cload1_n outn1 0 1p
vt1_p outn1 tp1 dc 0
rfb1_p tp1 fbp1 1g
cfb1_p fbp1 0 1
vin1_p inp1 fbp1 dc 0 ac 0.5
vt1_n outp1 tn1 dc 0
rfb1_n tn1 fbn1 1g
cfb1_n fbn1 0 1
vin1_n inn1 fbn1 dc 0 ac -0.5
bcmc1 cmc1 0 v = v(vbn) + 10 * ((v(outp1) + v(outn1)) / 2 - 1.5)

* OTA2 with the comparator's input and its feedback load
xota2 vdd 0 inp2 inn2 outp2 outn2 cmc2 vbp vbpc vbn vbnc int2_ota
cload2_p outp2 0 0.6p
cload2_n outn2 0 0.6p
vt2_p outn2 tp2 dc 0
rfb2_p tp2 fbp2 1g
cfb2_p fbp2 0 1
vin2_p inp2 fbp2 dc 0 ac 0.5
vt2_n outp2 tn2 dc 0
rfb2_n tn2 fbn2 1g
cfb2_n fbn2 0 1
vin2_n inn2 fbn2 dc 0 ac -0.5
bcmc2 cmc2 0 v = v(vbn) + 10 * ((v(outp2) + v(outn2)) / 2 - 1.5)

.nodeset v(outp1)=1.5 v(outn1)=1.5 v(outp2)=1.5 v(outn2)=1.5

.control
set num_threads=1

* The noise and AC analyses find their own operating points, so none is run apart. Note that
* noopiter must stay off here: at ss_cold some targets converge only by the plain iteration.

* OTA1's input noise at the held operating point: its white floor at 10 MHz, which the
* sampling folds into the band, and the in-band flicker excess from 305 Hz to 250 kHz
* The excess falls as 1/f, so it is taken from 10 kHz as K ln(250 kHz / 305 Hz). The density at
* 100 kHz, which this testbench gave before, holds about four times the floor's power.
noise v(outp1, outn1) vin1_p dec 1 10k 10meg
setplot noise1
let floor = inoise_spectrum[3]
let density = floor * 1e9
set ota1_noise_nv = "$&density"
let flicker = sqrt((inoise_spectrum[0]^2 - floor^2) * 1e4 * ln(250e3 / 305)) * 1e6
set ota1_flicker_uv = "$&flicker"

* Counters must live in the const plot, so that every later op plot sees them.
setplot const

* Step the target out from zero in both directions, 300 mV at a time until each OTA's gain
* has fallen, then 100 mV at a time over the last coarse step. Each step is an operating point.
foreach direction 1 -1
  set found1 = -1
  set found2 = -1
  set coarse1 = -1
  set coarse2 = -1
  let k = 0
  while k le 36
    let half = $direction * 0.05 * k
    alter vt1_p dc = $&half
    alter vt2_p dc = $&half
    let half = -half
    alter vt1_n dc = $&half
    alter vt2_n dc = $&half
    ac lin 1 100 100
    let gain1 = db((v(outp1) - v(outn1)) / (v(inp1) - v(inn1)))
    let gain2 = db((v(outp2) - v(outn2)) / (v(inp2) - v(inn2)))
    if k eq 0
      set zero1 = "$&gain1"
      set zero2 = "$&gain2"
    end
    if $coarse1 lt 0
      if gain1 lt $zero1 - 20
        set coarse1 = "$&k"
      end
    end
    if $coarse2 lt 0
      if gain2 lt $zero2 - 20
        set coarse2 = "$&k"
      end
    end
    let k = k + 3
    if $coarse1 ge 0
      if $coarse2 ge 0
        break
      end
    end
  end

  * the first 100 mV step with the gain fallen, within the coarse step that found it
  foreach ota 1 2
    if $ota eq 1
      set coarse = $coarse1
    else
      set coarse = $coarse2
    end
    if $coarse lt 0
      echo "range: OTA$ota kept its gain out to 3.5 V"
      set found = 3.5
    else
      set found = -1
      let k = $coarse - 2
      while k lt $coarse
        let half = $direction * 0.05 * k
        alter vt1_p dc = $&half
        alter vt2_p dc = $&half
        let half = -half
        alter vt1_n dc = $&half
        alter vt2_n dc = $&half
        ac lin 1 100 100
        if $ota eq 1
          let gain = db((v(outp1) - v(outn1)) / (v(inp1) - v(inn1)))
          let zero = $zero1
        else
          let gain = db((v(outp2) - v(outn2)) / (v(inp2) - v(inn2)))
          let zero = $zero2
        end
        if gain lt zero - 20
          break
        end
        let k = k + 1
      end
      let reach = 0.1 * (k - 1)
      set found = "$&reach"
    end
    if $ota eq 1
      set found1 = $found
    else
      set found2 = $found
    end
  end
  if $direction eq 1
    set up1 = $found1
    set up2 = $found2
  else
    set down1 = $found1
    set down2 = $found2
  end
end

* figures, the smaller of the two directions
echo "range: OTA1 $up1 V up and $down1 V down, OTA2 $up2 V up and $down2 V down, gains at zero $zero1 and $zero2 dB"
let limit1 = $up1
if $down1 lt $up1
  let limit1 = $down1
end
let limit2 = $up2
if $down2 lt $up2
  let limit2 = $down2
end
echo "ota1_noise_nv = $ota1_noise_nv"
echo "ota1_flicker_uv = $ota1_flicker_uv"
echo "limit1_v = $&limit1"
echo "limit2_v = $&limit2"
.endc
.end
