REAQ model bench, delay from the sampling clock edge to the DAC current step
.param tring=5.16129n tedge=60p

* SUPPLY AND REFERENCE
* from the operating point, where the reference is settled; reset holds the logic for four clocks
vsup vdd 0 {vdd}
vrs vref_src 0 0.5
rrs vref_src vref 50
xref vdd 0 vref vocm ibota ibvco ibdac reaq_vref
xmob ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cocm vocm 0 20f

* IDEAL RING
* At 193.75 MHz the ring advances 15.5 steps a clock, so the code alternates between 1 and 2
* and the DAC current steps every period.
vp0 ph0 0 pulse(0 {vdd} {2n + 0*tring/8} {tedge} {tedge} {tring/2 - tedge} {tring})
vp1 ph1 0 pulse(0 {vdd} {2n + 1*tring/8} {tedge} {tedge} {tring/2 - tedge} {tring})
vp2 ph2 0 pulse(0 {vdd} {2n + 2*tring/8} {tedge} {tedge} {tring/2 - tedge} {tring})
vp3 ph3 0 pulse(0 {vdd} {2n + 3*tring/8} {tedge} {tedge} {tring/2 - tedge} {tring})
vp4 ph4 0 pulse(0 {vdd} {2n + 4*tring/8} {tedge} {tedge} {tring/2 - tedge} {tring})
vp5 ph5 0 pulse(0 {vdd} {2n + 5*tring/8} {tedge} {tedge} {tring/2 - tedge} {tring})
vp6 ph6 0 pulse(0 {vdd} {2n + 6*tring/8} {tedge} {tedge} {tring/2 - tedge} {tring})
vp7 ph7 0 pulse(0 {vdd} {2n + 7*tring/8} {tedge} {tedge} {tring/2 - tedge} {tring})
vc0 cclk0 0 pulse(0 {vdd} {2n + 0*tring/8} {tedge} {tedge} {tring/2 - tedge} {tring})
vc4 cclk4 0 pulse(0 {vdd} {2n + 4*tring/8} {tedge} {tedge} {tring/2 - tedge} {tring})

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 10.3n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd})

* SAMPLER, LOGIC AND DAC
* the logic and its bridges as the modulator holds them
xsmp vdd 0 clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 d0 d1 d2 d3 d4 d5 d6 d7 clko reaq_sampler
cl_clko clko 0 3f
cl_d0 d0 0 3f
cl_d1 d1 0 3f
cl_d2 d2 0 3f
cl_d3 d3 0 3f
cl_d4 d4 0 3f
cl_d5 d5 0 3f
cl_d6 d6 0 3f
cl_d7 d7 0 3f
ain [clko rst_n cclk0 cclk4 d7 d6 d5 d4 d3 d2 d1 d0] [dclk drst dc0 dc4 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] reaq_adc
alogic [dclk drst dc0 dc4 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [dselb2 dselb1 dselb0 dsel2 dsel1 dsel0 dq1 dq0] reaq_logic_model
aout [dselb2 dselb1 dselb0 dsel2 dsel1 dsel0 dq1 dq0] [selb2 selb1 selb0 sel2 sel1 sel0 q1 q0] reaq_dac_bridge
.model reaq_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model reaq_dac_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p)
.model reaq_logic_model d_cosim(simulation="$ROOT/build/cosim/reaq_cosim.so")
cq0 q0 0 5f
cq1 q1 0 5f
xdac vdd 0 ibdac sel0 sel1 sel2 selb0 selb1 selb2 iop ion reaq_dac
vop iop 0 0.65
von ion 0 0.65

.control
set num_threads=1
set xtrtol=7
save v(clk) i(vop) i(von) v(q0) v(q1)
tran 10p 160n 0 20p
linearize v(clk) i(vop) i(von)
let idiff = i(vop) - i(von)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata delay.txt v(clk) idiff
.endc
.end
