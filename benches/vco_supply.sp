REAQ VCO supply sensitivity at zero control, default trim code
.param bit0=1 bit1=1 bit2=0 rail=0 step=0

* SUPPLIES AND REFERENCE
* The ring and the reference see the same supply step, as on the chip.
vsup vdd 0 pwl(0 0 2n {vdd + step})
vsref vdda 0 pwl(0 0 2n {vdd + step})
vrs vref_src 0 pwl(0 0 2n 0.5)
rrs vref_src vref 50
vhalf half 0 {(vdd + step)/2}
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

.end
.control
set num_threads=1
let ring = vector(2)
let delta = 0.05
foreach run 0 1
  let shift = delta*($run - 0.5)
  alterparam step = $&shift
  reset
  save v(ph0) v(half)
  tran 10p 290n 0 20p uic
  unlet ta tb
  meas tran ta when v(ph0)=v(half) rise=1 td=230n
  meas tran tb when v(ph0)=v(half) rise=7 td=230n
  let ring[$run] = 6/(tb - ta)/1e6
  destroy all
end
let f_low = ring[0]
let f_high = ring[1]
let sensitivity = (f_high - f_low)/delta
echo "f_low_mhz = $&f_low"
echo "f_high_mhz = $&f_high"
echo "supply_sensitivity_mhz_per_v = $&sensitivity"
.endc
