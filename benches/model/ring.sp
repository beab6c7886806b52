REAQ model bench, ring under the trim and control of one run
.csparam tstop_c={tstop}

* SUPPLIES AND REFERENCE
* The run starts from the operating point: the reference is then settled
* at once, where from a zero state it takes 300 ns at ss_cold (doc/notes.md). The bench reads the
* first plateau twice to show that the start was settled.
vsup vdd 0 {vdd}
vsref vdda 0 {vdd}
vrs vref_src 0 0.5
rrs vref_src vref 50
vhalf half 0 {vdd/2}
xref vdda 0 vref vocm ibota ibias ibdac reaq_vref

* REFERENCE LOADS
xdac vdda 0 ibdac 0 0 0 vdda vdda vdda dout dout reaq_dac
vdout dout 0 0.65
xmob ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cocm vocm 0 20f

* CONTROL AND TRIM
* the bench writes the control and trim sources for this run
.include sources.inc
.include $ROOT/benches/ring_start.inc
rcp cps vctlp 50
rcn cns vctln 50
rt0 t0s t0 50
rt1 t1s t1 50
rt2 t2s t2 50

* RING AND SAMPLER LOADS
* The sampler's inputs are stood in for by one gate and wiring each, as in vco_linearity: a clocked
* sampler makes the run about four times longer.
xvco vdd 0 vctlp vctln ibias t0 t1 t2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cclk0 cclk4 reaq_vco
xl0 0 ph0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1 0 ph1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 0 ph2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3 0 ph3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4 0 ph4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5 0 ph5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl6 0 ph6 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl7 0 ph7 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw0 ph0 0 2f
cw1 ph1 0 2f
cw2 ph2 0 2f
cw3 ph3 0 2f
cw4 ph4 0 2f
cw5 ph5 0 2f
cw6 ph6 0 2f
cw7 ph7 0 2f
cc0 cclk0 0 5f
cc4 cclk4 0 5f

.control
set num_threads=1
save v(ph0)
tran 10p $&tstop_c 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata ring.txt v(ph0)
.endc
.end
