REAQ VCO core alone, trim search, free-running frequency, ceiling and floor
.param bit0=1 bit1=1 bit2=0 rail=0

* SUPPLY AND BIAS
* ibias is 20.6 uA as the reference gives it at tt, from 2.71 V through 100 kohm into the 0.65 V mirror diode
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}
vib ibs 0 2.71
rib ibs ibias 100k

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
* Each run starts from the operating point, as the decks with the reference do.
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
