REAQ integrator, differential loop gain by double injection at the OTA inputs
.include $ROOT/design/reaq_integrator.spice

* SUPPLY, BIAS AND CONTROLS
Vdd vdd 0 {vdd}
Ib vdd ibias 20u
Vcm vocm_src 0 1.0
Rcm vocm_src vocm 50
Vrst rst_src 0 {vdd}
Rrst rst_src rst_n 50

* INPUTS
Vinp vinp_src 0 0.9
Vinn vinn_src 0 0.9
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* INTEGRATOR WITH THE AMPLIFIER INPUTS CUT
XOTA vdd 0 ap an voutp voutn vocm ibias reaq_ota
Xnet vdd 0 vinp vinn vgp vgn voutp voutn rst_n reaq_integrator_network

* LOOP CUT
* a differential series voltage for the first run, a differential shunt current for the second
Vxp ap vgp dc 0 ac 0.5
Vxn an vgn dc 0 ac 0.5 180
Ixp 0 ap dc 0 ac 0
Ixn 0 an dc 0 ac 0

* DAC LOAD ON THE VIRTUAL GROUNDS
Vbc vbc_src 0 1.1
Rbc vbc_src vbc 50
XMDP vgp vbc dp 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN vgn vbc dn 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Idp dp 0 10u
Idn dn 0 10u
Cdp vgp 0 20f
Cdn vgn 0 20f

* VCO CONTROL PAIR LOAD ON THE OUTPUTS
XMVP 0 voutp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN 0 voutn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cvp voutp 0 2f
Cvn voutn 0 2f

.control
set num_threads=1
save ap an vgp vgn vxp#branch vxn#branch
ac dec 20 1e3 1e10
alter @vxp[acmag]=0
alter @vxn[acmag]=0
alter @ixp[acmag]=0.5
alter @ixn[acmag]=0.5
alter @ixn[acphase]=180
ac dec 20 1e3 1e10

* MIDDLEBROOK
let tv = -(ac1.v(vgp) - ac1.v(vgn)) / (ac1.v(ap) - ac1.v(an))
let iy = ac2.i(vxp) - ac2.i(vxn)
let ti = iy / (1 - iy)
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 * cph(t) / pi

* a failed meas keeps the old value, so the sentinel marks a loop gain that never falls through 0 dB
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac gain_band find tdb at=1.25e6
if fc > 0
  meas ac ph_c find tph at=fc
  let pm = 180 + ph_c
  echo "gain_db = $&gain_band"
  echo "pm_deg = $&pm"
else
  echo "error: the loop gain never falls through 0 dB"
end
.endc
.end
