REAQ model bench, ring and sampler under the trim, control and clock of one run
.csparam tstop_c={tstop}

* SUPPLIES AND REFERENCE
* The sampler has its own supply, so vsup carries the ring's current alone.
vsup vdd 0 pwl(0 0 2n {vdd})
vsref vdda 0 pwl(0 0 2n {vdd})
vsmp vdds 0 pwl(0 0 2n {vdd})
vrs vref_src 0 pwl(0 0 2n 0.5)
rrs vref_src vref 50
vhalf half 0 {vdd/2}
xref vdda 0 vref vocm ibota ibias ibdac reaq_vref

* REFERENCE LOADS
xdac vdda 0 ibdac 0 0 0 dout dout reaq_dac
vdout dout 0 0.65
xmob ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cocm vocm 0 20f

* CONTROL, TRIM AND CLOCK
* the bench writes the control, trim and clock sources for this run
.include sources.inc
rcp cps vctlp 50
rcn cns vctln 50
rt0 t0s t0 50
rt1 t1s t1 50
rt2 t2s t2 50
rclk clk_src clk 50

* RING AND SAMPLER
xvco vdd 0 vctlp vctln ibias t0 t1 t2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cclk0 cclk4 reaq_vco
xsmp vdds 0 clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 d0 d1 d2 d3 d4 d5 d6 d7 clko reaq_sampler

* LOGIC PIN LOADS
cl_clko clko 0 3f
cl_d0 d0 0 3f
cl_d1 d1 0 3f
cl_d2 d2 0 3f
cl_d3 d3 0 3f
cl_d4 d4 0 3f
cl_d5 d5 0 3f
cl_d6 d6 0 3f
cl_d7 d7 0 3f
cc0 cclk0 0 3f
cc4 cclk4 0 3f

.control
set num_threads=1
save v(clk) v(ph0) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vctlp) v(vctln) v(t0) v(t1) v(t2)
tran 10p $&tstop_c 0 20p uic
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata ring.txt v(clk) v(ph0) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vctlp) v(vctln) v(t0) v(t1) v(t2)
.endc
.end
