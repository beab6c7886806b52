REAQ model bench, integrator from DAC current and from input voltage, and its input-referred noise
.include $ROOT/design/reaq_integrator.spice
.param vac=0 iac=0

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vrs vref_src 0 0.5
rrs vref_src vref 50
xref vdd 0 vref vocm ibota ibvco ibdac reaq_vref
xmvb ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* INPUT AND OFFSET SERVO
* The servo trims the differential input at DC only (its pole sits near 1e-10 Hz), so that the
* integrator has an operating point, and it leaves .ac and .noise untouched.
vd vd 0 dc 0 ac {vac}
bp vinp_src 0 v = 0.9 + 0.5*(v(vd) - v(servo))
bn vinn_src 0 v = 0.9 - 0.5*(v(vd) - v(servo))
rinp vinp_src vinp 50
rinn vinn_src vinn 50
bsv sense 0 v = 20*(v(voutp) - v(voutn))
rsv sense servo 1g
csv servo 0 1

* INTEGRATOR AND DAC
* one unit on, its code held, and a test current into the virtual grounds
xint vdd 0 vinp vinn vgp vgn voutp voutn vocm ibota vdd reaq_integrator
xdac vdd 0 ibdac vdd 0 0 0 vdd vdd vgp vgn reaq_dac
iinj vgn vgp dc 0 ac {iac}

.control
set num_threads=1
op
let servo_v = v(servo)
let vout_v = v(voutp) - v(voutn)
echo "servo_v $&servo_v" > integrator_op.txt
echo "vout_v $&vout_v" >> integrator_op.txt
destroy all

* FROM DAC CURRENT
alterparam iac = 1
reset
ac dec 20 10 1g
let hr = real(v(voutp) - v(voutn))
let hi = imag(v(voutp) - v(voutn))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata from_current.txt hr hi
destroy all

* FROM INPUT VOLTAGE
alterparam iac = 0
alterparam vac = 1
reset
ac dec 20 10 1g
let hr = real(v(voutp) - v(voutn))
let hi = imag(v(voutp) - v(voutn))
wrdata from_voltage.txt hr hi
destroy all

* NOISE
noise v(voutp, voutn) vd dec 20 1k 2meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
