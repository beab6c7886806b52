REAQ modulator, recovery from an input beyond full scale
.include $ROOT/design/reaq_modulator.spice
.include $ROOT/design/reaq_integrator.spice

.param tramp=100n
.param trelease=400n
.param tover={trelease + 20*10n}
.param tback={tover + 1u}
.param tstop={tback + 160*10n + 20n}
.param trim_bit0=1 trim_bit1=1 trim_bit2=0
.csparam vover_c={vover}
.csparam vdd_c={vdd}
.csparam trelease_c={trelease}
.csparam tover_c={tover}
.csparam tback_c={tback}
.csparam tstop_c={tstop}

* INPUTS
* zero differential input, then vover from tover to tback, with 1 ns edges
Vinp vinp_src 0 PWL(0 0 {tramp} 0.9 {tover} 0.9 {tover + 1n} {0.9 + vover/2} {tback} {0.9 + vover/2} {tback + 1n} 0.9)
Vinn vinn_src 0 PWL(0 0 {tramp} 0.9 {tover} 0.9 {tover + 1n} {0.9 - vover/2} {tback} {0.9 - vover/2} {tback + 1n} 0.9)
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
linearize v(clk) v(xdut.ph0) v(q0) v(q1) vdd#branch v(xdut.voutp) v(xdut.voutn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata modulator.txt v(clk) v(xdut.ph0) v(q0) v(q1) vdd#branch v(xdut.voutp) v(xdut.voutn)
echo "vover $&vover_c" > overload_params.txt
echo "vdd $&vdd_c" >> overload_params.txt
echo "trelease $&trelease_c" >> overload_params.txt
echo "tover $&tover_c" >> overload_params.txt
echo "tback $&tback_c" >> overload_params.txt
echo "period 10e-9" >> overload_params.txt
.endc
.end
