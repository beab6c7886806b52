REAQ reference, V-to-I loop gain

* SUPPLY AND REFERENCE
* the injection enters at vref, the other input of the reference's amplifier, which answers only to the
* difference of its gates, so T = v(x) / (v(vref) - v(x)) as with a series source at the gate of XMI2
Vdd vdd 0 {vdd}
Vref vref_src 0 dc 0.5 ac 1
Rref vref_src vref 50

Xdut vdd 0 vref vocm ibota ibvco ibdac reaq_vref

* RECEIVING INPUTS
* the DAC with its units idle into 0.65 V, OTA and VCO bias diodes, and the CMFB gate on vocm
Xdac vdd 0 ibdac 0 0 0 vdd vdd vdd dout dout reaq_dac
Vdout dout 0 0.65
XMOB ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVB ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cocm vocm 0 20f

.control
set num_threads=1
save vref xdut.x
ac dec 20 1e2 1e10
let t = v(xdut.x) / (v(vref) - v(xdut.x))
let tdb = db(t)
let tph = 180 * cph(t) / pi

* a failed meas keeps the old value, so the sentinel marks a loop gain that never falls through 0 dB
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac gain_low find tdb at=1e3
if fc > 0
  meas ac ph_c find tph at=fc
  let pm = 180 + ph_c
  echo "gain_db = $&gain_low"
  echo "pm_deg = $&pm"
else
  echo "error: the loop gain never falls through 0 dB"
end
.endc
.end
