REAQ modulator, supply power of each block while converting
.include $ROOT/design/reaq_integrator.spice

.param vin=0.3
.param tramp=100n
.param trelease=400n
.param tsettle={trelease + 32*10n}
.param tstop={tsettle + 128*10n + 20n}
.param trim_bit0=1 trim_bit1=1 trim_bit2=0
.csparam vin_c={vin}
.csparam vdd_c={vdd}
.csparam tsettle_c={tsettle}
.csparam tend_c={tsettle + 128*10n}
.csparam tstop_c={tstop}

* INPUTS
Vinp vinp_src 0 PWL(0 0 {tramp} {0.9 + vin/2})
Vinn vinn_src 0 PWL(0 0 {tramp} {0.9 - vin/2})
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* MODULATOR WITH A SUPPLY AMMETER PER BLOCK
* Same instances and nets as design/reaq_modulator.spice, except that each block's vdd pin is fed through
* its own 0 V source. tests/test_power_readout.py compares the two netlists, so keep them in step.
.subckt reaq_modulator vdd vss vinp vinn vref clk rst_n trim0 trim1 trim2 q0 q1
Vpwr_vref vdd vdd_vref 0
Vpwr_ota vdd vdd_ota 0
Vpwr_vco vdd vdd_vco 0
Vpwr_sampler vdd vdd_sampler 0
Vpwr_dac vdd vdd_dac 0

* ANALOG BLOCKS
Xref vdd_vref vss vref vocm ibota ibvco ibdac reaq_vref
Xint vdd_ota vss vinp vinn vgp vgn voutp voutn vocm ibota rst_n reaq_integrator
Xvco vdd_vco vss voutp voutn ibvco trim0 trim1 trim2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cclk0 cclk4 reaq_vco
Xsmp vdd_sampler vss clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 d0 d1 d2 d3 d4 d5 d6 d7 clko reaq_sampler
Xdac vdd_dac vss ibdac sel0 sel1 sel2 selb0 selb1 selb2 vgp vgn reaq_dac

* LOGIC PIN LOADS
Cl_clko clko vss 3f
Cl_rst rst_n vss 3f
Cl_cclk0 cclk0 vss 3f
Cl_cclk4 cclk4 vss 3f
Cl_d0 d0 vss 3f
Cl_d1 d1 vss 3f
Cl_d2 d2 vss 3f
Cl_d3 d3 vss 3f
Cl_d4 d4 vss 3f
Cl_d5 d5 vss 3f
Cl_d6 d6 vss 3f
Cl_d7 d7 vss 3f

* LOGIC THROUGH D_COSIM
Ain [clko rst_n cclk0 cclk4 d7 d6 d5 d4 d3 d2 d1 d0] [dclk drst dc0 dc4 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] reaq_adc
Alogic [dclk drst dc0 dc4 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [dselb2 dselb1 dselb0 dsel2 dsel1 dsel0 dq1 dq0] reaq_logic_model
Aout [dselb2 dselb1 dselb0 dsel2 dsel1 dsel0 dq1 dq0] [selb2 selb1 selb0 sel2 sel1 sel0 q1 q0] reaq_dac_bridge
.model reaq_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model reaq_dac_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p)
.model reaq_logic_model d_cosim(simulation="$ROOT/build/cosim/reaq_cosim.so")
.ends

.include $ROOT/benches/modulator_fixture.inc

.control
set num_threads=1
set xtrtol=7
save i(vdd) i(v.xdut.vpwr_vref) i(v.xdut.vpwr_ota) i(v.xdut.vpwr_vco) i(v.xdut.vpwr_sampler) i(v.xdut.vpwr_dac)
+ i(vinp) i(vinn) i(vclk) v(vinp_src) v(vinn_src) v(clk_src) v(q0) v(q1)
tran 50p $&tstop_c 0 100p uic

* AVERAGES OVER THE 128-CYCLE WINDOW
let input_power = -v(vinp_src)*i(vinp) - v(vinn_src)*i(vinn)
let clock_power = -v(clk_src)*i(vclk)
meas tran supply_a avg i(vdd) from=$&tsettle_c to=$&tend_c
meas tran vref_a avg i(v.xdut.vpwr_vref) from=$&tsettle_c to=$&tend_c
meas tran ota_a avg i(v.xdut.vpwr_ota) from=$&tsettle_c to=$&tend_c
meas tran vco_a avg i(v.xdut.vpwr_vco) from=$&tsettle_c to=$&tend_c
meas tran sampler_a avg i(v.xdut.vpwr_sampler) from=$&tsettle_c to=$&tend_c
meas tran dac_a avg i(v.xdut.vpwr_dac) from=$&tsettle_c to=$&tend_c
meas tran input_w avg input_power from=$&tsettle_c to=$&tend_c
meas tran clock_w avg clock_power from=$&tsettle_c to=$&tend_c
meas tran q0_v avg v(q0) from=$&tsettle_c to=$&tend_c
meas tran q1_v avg v(q1) from=$&tsettle_c to=$&tend_c

echo "vin $&vin_c" > power_blocks.txt
echo "vdd $&vdd_c" >> power_blocks.txt
echo "supply_a $&supply_a" >> power_blocks.txt
echo "vref_a $&vref_a" >> power_blocks.txt
echo "ota_a $&ota_a" >> power_blocks.txt
echo "vco_a $&vco_a" >> power_blocks.txt
echo "sampler_a $&sampler_a" >> power_blocks.txt
echo "dac_a $&dac_a" >> power_blocks.txt
echo "input_w $&input_w" >> power_blocks.txt
echo "clock_w $&clock_w" >> power_blocks.txt
echo "q0_v $&q0_v" >> power_blocks.txt
echo "q1_v $&q1_v" >> power_blocks.txt
.endc
.end
