* OTA gain, offset, input capacitance and noise for the model

* supply and bias, ib_ota at 1 MHz (250 nA) or at 125 kHz (one eighth)
.param ibias=250n
vsup vdd 0 {vdd}
iota vdd ib {ibias}

* The outputs feed back crosswise through 1 GH inductors, so the OTA sits at unity gain at DC only
* and its output difference there is its input-referred offset. A behavioural loop on cmc stands in
* for the CMFB and holds the output common mode at 0.9 V.
xota vdd 0 inp inn outp outn cmc ib ota
lfp outp inn 1G
lfn outn inp 1G
cip inp acp 1
cin inn acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
ecm cm 0 vol='(v(outp) + v(outn))/2'
lcm cm fc 1G
cfc fc 0 1
ecmc cmc 0 vol='0.45 + 100*(v(fc) - 0.9)'

* Load each output with about what it drives in integration: C3's network, the CMFB and the SAR bottom plates
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
op
let offset = v(outp) - v(outn)

* Open-loop gain, unity-gain frequency and input capacitance from one sweep
ac dec 20 1 100meg
let gain = db(v(outp) - v(outn))
let iin = mag(i(vacp))
meas ac gain_db find gain at=10
meas ac funity when gain=0
meas ac iin10k find iin at=10k
let cin = iin10k/(2*pi*10k*0.5)

* Keep the open-loop response for the datasheet's Bode plot
let phase_deg = 180/pi*cph(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata ota_bode.txt gain phase_deg

* White output density at a tenth of the unity-gain frequency, referred back through the gain there
let fn = funity/10
meas ac gain_fn find gain at=$&fn
noise v(outp,outn) vacp lin 1 $&fn $&fn
let density = noise1.onoise_spectrum/10^(ac1.gain_fn/20)

echo "ota_gain_db = $&ac1.gain_db"
echo "ota_offset = $&op1.offset"
echo "ota_cin = $&ac1.cin"
echo "ota_funity = $&ac1.funity"
echo "ota_density = $&density"
.endc
.end
