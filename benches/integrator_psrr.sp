REAQ integrator, supply rejection referred to the input
.include $ROOT/design/reaq_integrator.spice

* SUPPLY, BIAS AND CONTROLS
Vdd vdd 0 dc {vdd} ac 0
Ib vdd ibias 20u
Vcm vocm_src 0 1.0
Rcm vocm_src vocm 50
Vrst rst_src 0 {vdd}
Rrst rst_src rst_n 50

* INPUTS
Vinp vinp_src 0 dc 0.9 ac 0.5
Vinn vinn_src 0 dc 0.9 ac 0.5 180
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

.control
set num_threads=1
save voutp voutn

* SIGNAL PATH
ac dec 10 1k 10meg
let signal = (v(voutp) - v(voutn))

* SUPPLY PATH
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 1k 10meg
let supply_diff = v(voutp) - v(voutn)
let supply_cm = (v(voutp) + v(voutn))/2
let rejection = db(ac1.signal) - db(supply_diff)
let common = db(supply_cm)
meas ac psrr_1k find rejection at=1k
meas ac psrr_100k find rejection at=100k
meas ac psrr_1p25m find rejection at=1.25meg
meas ac cm_1p25m find common at=1.25meg
echo "psrr_1khz_db = $&psrr_1k"
echo "psrr_100khz_db = $&psrr_100k"
echo "psrr_1p25mhz_db = $&psrr_1p25m"
echo "supply_to_cm_1p25mhz_db = $&cm_1p25m"
.endc
.end
