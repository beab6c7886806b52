REAQ modulator, -3 dBFS tone from a zero state
.include $ROOT/design/reaq_modulator.spice
.include $ROOT/design/reaq_integrator.spice

.param tramp=100n
.param trelease=400n
.param tsettle={trelease + 32*10n}
.param tstop={tsettle + 2048*10n + 20n}
.param trim_bit0=1 trim_bit1=1 trim_bit2=0
.param ftone={7*100e6/2048}
.param amplitude={0.5*pwr(10, -3/20)}
.csparam vdd_c={vdd}
.csparam tsettle_c={tsettle}
.csparam tstop_c={tstop}
.csparam trelease_c={trelease}
.csparam ftone_c={ftone}
.csparam amplitude_c={amplitude}

* SUPPLY AND REFERENCE
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vref vref_src 0 PWL(0 0 {tramp} 0.5)
Rref vref_src vref 50

* INPUTS
* The tone is 7 cycles of the 2048-cycle record, so the record is coherent. It starts from zero at the end of the ramp.
Vcmp cmp 0 PWL(0 0 {tramp} 0.9)
Vcmn cmn 0 PWL(0 0 {tramp} 0.9)
Vsinp vinp_src cmp SIN(0 {amplitude/2} {ftone} {tramp} 0 0)
Vsinn vinn_src cmn SIN(0 {-amplitude/2} {ftone} {tramp} 0 0)
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* CLOCK
Vclk clk_src 0 PULSE(0 {vdd} {tramp + 5n} 100p 100p 4.9n 10n)
Rclk clk_src clk 50

* RESET AND TRIM
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease + 100p} {vdd})
Rrst rst_src rst_n 50
Vt0 trim0_src 0 PWL(0 0 {tramp} {vdd * trim_bit0})
Vt1 trim1_src 0 PWL(0 0 {tramp} {vdd * trim_bit1})
Vt2 trim2_src 0 PWL(0 0 {tramp} {vdd * trim_bit2})
Rt0 trim0_src trim0 50
Rt1 trim1_src trim1 50
Rt2 trim2_src trim2 50

Xdut vdd 0 vinp vinn vref clk rst_n trim0 trim1 trim2 q0 q1 reaq_modulator
Cq0 q0 0 5f
Cq1 q1 0 5f

.control
set num_threads=1
save v(clk) v(xdut.ph0) v(q0) v(q1) v(xdut.voutp) v(xdut.voutn)
tran 50p $&tstop_c uic

* WAVEFORMS FOR THE READOUT
linearize v(clk) v(xdut.ph0) v(q0) v(q1) v(xdut.voutp) v(xdut.voutn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata spectrum.txt v(clk) v(xdut.ph0) v(q0) v(q1) v(xdut.voutp) v(xdut.voutn)
echo "vdd $&vdd_c" > spectrum_params.txt
echo "trelease $&trelease_c" >> spectrum_params.txt
echo "tsettle $&tsettle_c" >> spectrum_params.txt
echo "period 10e-9" >> spectrum_params.txt
echo "tone_hz $&ftone_c" >> spectrum_params.txt
echo "amplitude $&amplitude_c" >> spectrum_params.txt
.endc
.end
