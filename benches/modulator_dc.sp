REAQ modulator, DC transfer from a zero state
.include $ROOT/design/reaq_modulator.spice
.include $ROOT/design/reaq_integrator.spice

.param tramp=100n
.param trelease=400n
.param tsettle={trelease + 32*10n}
.param tstop={tsettle + 128*10n + 20n}
.param trim_bit0=1 trim_bit1=1 trim_bit2=0
.csparam vin_c={vin}
.csparam vdd_c={vdd}
.csparam tsettle_c={tsettle}
.csparam tstop_c={tstop}
.csparam trelease_c={trelease}

* INPUTS
Vinp vinp_src 0 PWL(0 0 {tramp} {0.9 + vin/2})
Vinn vinn_src 0 PWL(0 0 {tramp} {0.9 - vin/2})
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

.include $ROOT/benches/modulator_fixture.inc

.control
set num_threads=1
* XSPICE cuts trtol to 1 whenever a code model is present; 7, the analog default, gave the same
* mean codes within one code in 128 at tt and runs about 1.5 times faster
set xtrtol=7
save v(clk) v(xdut.ph0) v(q0) v(q1) i(vdd) v(xdut.voutp) v(xdut.voutn)
tran 50p $&tstop_c 0 100p uic

* WAVEFORMS FOR THE READOUT
* put on a 50 ps grid, so the readout reads every code and crossing the same way
linearize v(clk) v(xdut.ph0) v(q0) v(q1) vdd#branch v(xdut.voutp) v(xdut.voutn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata modulator.txt v(clk) v(xdut.ph0) v(q0) v(q1) vdd#branch v(xdut.voutp) v(xdut.voutn)
echo "vin $&vin_c" > modulator_params.txt
echo "vdd $&vdd_c" >> modulator_params.txt
echo "trelease $&trelease_c" >> modulator_params.txt
echo "tsettle $&tsettle_c" >> modulator_params.txt
echo "period 10e-9" >> modulator_params.txt
.endc
.end
