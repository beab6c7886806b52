REAQ integrator, common-mode feedback loop gain
.include $ROOT/design/reaq_integrator.spice

* SUPPLY, BIAS AND CONTROLS
Vdd vdd 0 {vdd}
Ib vdd ibias 20u
Vcm vocm_src 0 dc 1.0 ac 1
Rcm vocm_src vocm 50
Vrst rst_src 0 {vdd}
Rrst rst_src rst_n 50

* INPUTS
Vinp vinp_src 0 0.9
Vinn vinn_src 0 0.9
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

Xdut vdd 0 vinp vinn vgp vgn voutp voutn vocm ibias rst_n reaq_integrator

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

* COMMON-MODE CURRENT INTO THE OUTPUTS
Iop 0 voutp dc 0 ac 0
Ion 0 voutn dc 0 ac 0

.control
set num_threads=1
save vocm xdut.xota.cm xdut.xota.cmc
ac dec 20 1e2 1e10
alter @vcm[acmag]=0
alter @iop[acmag]=1u
alter @ion[acmag]=1u
ac dec 20 1e2 1e10

* LOOP GAIN
* the loop passes the sense gate cm and the CMFB output cmc only. The first run (vocm) gives the
* path from cmc to cm, and the second (output current, vocm still) the path from cm to cmc, so the
* pair's finite common-mode rejection does not enter the product.
let back = ac1.v(xdut.xota.cm) / ac1.v(xdut.xota.cmc)
let forward = ac2.v(xdut.xota.cmc) / ac2.v(xdut.xota.cm)
let t = -forward * back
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
