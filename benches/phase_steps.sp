REAQ ring and sampler, phase-step widths from a walking clock
.param bit0=1 bit1=1 bit2=0
.param tclk=10n
.csparam vdd_c={vdd}

* SUPPLIES AND REFERENCE
vsup vdd 0 pwl(0 0 2n {vdd})
vsref vdda 0 pwl(0 0 2n {vdd})
vrs vref_src 0 pwl(0 0 2n 0.5)
rrs vref_src vref 50
vhalf half 0 {vdd/2}
xref vdda 0 vref vocm ibota ibias ibdac reaq_vref

* REFERENCE LOADS
xdac vdda 0 ibdac 0 0 0 vdda vdda vdda dout dout reaq_dac
vdout dout 0 0.65
xmob ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cocm vocm 0 20f

* CONTROL AND TRIM
vcp cps 0 1.0
vcn cns 0 1.0
rcp cps vctlp 50
rcn cns vctln 50
vt0 t0s 0 {bit0*vdd}
vt1 t1s 0 {bit1*vdd}
vt2 t2s 0 {bit2*vdd}
rt0 t0s t0 50
rt1 t1s t1 50
rt2 t2s t2 50

xvco vdd 0 vctlp vctln ibias t0 t1 t2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cclk0 cclk4 reaq_vco

* CLOCK AND SAMPLER
* The sampler has its own supply, so the ring keeps its own current path as in vco_trim.
vsmp vdds 0 pwl(0 0 2n {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_src clk 50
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

* RING PERIOD
save v(ph0) v(half)
tran 10p 400n 0 20p uic
meas tran ta when v(ph0)=v(half) rise=1 td=250n
meas tran tb when v(ph0)=v(half) rise=21 td=250n
let ring = (tb - ta)/20
let walk = ring*(1 + 1/320)
let tstop = 300n + 360*walk
set ringvar = "$&ring"
set walkvar = "$&walk"
set stopvar = "$&tstop"
destroy all

* WALK
* The clock period is one ring period and 1/320 more, so the sampling point moves by 1/40
* step each clock and crosses one ring period in 320 clocks. One ring period rather than two
* halves the run, and the flip-flops still have half of it to precharge.
alterparam tclk = $walkvar
reset
save v(clk) v(ph0) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran 10p $stopvar 0 20p uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata steps.txt v(clk) v(ph0) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
echo "vdd $&vdd_c" > steps_params.txt
echo "ring_period $ringvar" >> steps_params.txt
echo "clock_period $walkvar" >> steps_params.txt
.endc
.end
