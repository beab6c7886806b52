.subckt reaq_modulator vdd vss vinp vinn vref clk rst_n trim0 trim1 trim2 q0 q1
* ANALOG BLOCKS
Xref vdd vss vref vocm ibota ibvco ibdac reaq_vref
Xint vdd vss vinp vinn vgp vgn voutp voutn vocm ibota rst_n reaq_integrator
Xvco vdd vss voutp voutn ibvco trim0 trim1 trim2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cclk0 cclk4 reaq_vco
Xsmp vdd vss clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 d0 d1 d2 d3 d4 d5 d6 d7 clko reaq_sampler
Xdac vdd vss ibdac sel0 sel1 sel2 selb0 selb1 selb2 vgp vgn reaq_dac

* LOGIC PIN LOADS
* each bridge input stands for one standard-cell input pin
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
* bridges carry 20 ps each, about one gate, because the XSPICE default of 1 ns would add to the loop delay
Ain [clko rst_n cclk0 cclk4 d7 d6 d5 d4 d3 d2 d1 d0] [dclk drst dc0 dc4 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] reaq_adc
Alogic [dclk drst dc0 dc4 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [dselb2 dselb1 dselb0 dsel2 dsel1 dsel0 dq1 dq0] reaq_logic_model
Aout [dselb2 dselb1 dselb0 dsel2 dsel1 dsel0 dq1 dq0] [selb2 selb1 selb0 sel2 sel1 sel0 q1 q0] reaq_dac_bridge
.model reaq_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model reaq_dac_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p)
.model reaq_logic_model d_cosim(simulation="$ROOT/build/cosim/reaq_cosim.so")
.ends
