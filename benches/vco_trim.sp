REAQ VCO trim search, free-running frequency, ceiling and floor
.param bit0=1 bit1=1 bit2=0 rail=0

* SUPPLIES AND REFERENCE
* The reference has its own supply source, so vsup carries the ring's current alone.
vsup vdd 0 {vdd}
vsref vdda 0 {vdd}
vrs vref_src 0 0.5
rrs vref_src vref 50
vhalf half 0 {vdd/2}
xref vdda 0 vref vocm ibota ibias ibdac reaq_vref

* REFERENCE LOADS
* the DAC with its units idle into 0.65 V, the OTA bias diode and the CMFB gate on vocm
xdac vdda 0 ibdac 0 0 0 vdda vdda vdda dout dout reaq_dac
vdout dout 0 0.65
xmob ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cocm vocm 0 20f

* CONTROL AND TRIM
* rail = 1 puts vctlp at vdd and vctln at 0, rail = -1 the reverse
vcp cps 0 {1.0 + max(rail, 0)*(vdd - 1.0) - max(-rail, 0)}
vcn cns 0 {1.0 - max(rail, 0) + max(-rail, 0)*(vdd - 1.0)}
rcp cps vctlp 50
rcn cns vctln 50
vt0 t0s 0 {bit0*vdd}
vt1 t1s 0 {bit1*vdd}
vt2 t2s 0 {bit2*vdd}
rt0 t0s t0 50
rt1 t1s t1 50
rt2 t2s t2 50

xvco vdd 0 vctlp vctln ibias t0 t1 t2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cclk0 cclk4 reaq_vco
* Each run starts from the operating point: the reference is then settled at once, where from a
* zero state it takes 300 ns at ss_cold (doc/notes.md, Ring decks from the operating point).
.include $ROOT/benches/ring_start.inc

* SAMPLER INPUT COPIES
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

.include $ROOT/benches/vco_trim_search.inc
.end
