REAQ VCO frequency against differential control, after trim
.param bit0=1 bit1=1 bit2=0 vcm=1.0 sweep=0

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

* CONTROL STAIRCASE AND TRIM
* Plateaus of 36 ns from -0.24 V to +0.24 V differential in 0.02 V steps, the first one holding start-up.
vcp cps 0 pwl(0 {vcm-0.120*sweep}
+ 55.8n {vcm-0.120*sweep} 56n {vcm-0.110*sweep}
+ 91.8n {vcm-0.110*sweep} 92n {vcm-0.100*sweep}
+ 127.8n {vcm-0.100*sweep} 128n {vcm-0.090*sweep}
+ 163.8n {vcm-0.090*sweep} 164n {vcm-0.080*sweep}
+ 199.8n {vcm-0.080*sweep} 200n {vcm-0.070*sweep}
+ 235.8n {vcm-0.070*sweep} 236n {vcm-0.060*sweep}
+ 271.8n {vcm-0.060*sweep} 272n {vcm-0.050*sweep}
+ 307.8n {vcm-0.050*sweep} 308n {vcm-0.040*sweep}
+ 343.8n {vcm-0.040*sweep} 344n {vcm-0.030*sweep}
+ 379.8n {vcm-0.030*sweep} 380n {vcm-0.020*sweep}
+ 415.8n {vcm-0.020*sweep} 416n {vcm-0.010*sweep}
+ 451.8n {vcm-0.010*sweep} 452n {vcm+0.000*sweep}
+ 487.8n {vcm+0.000*sweep} 488n {vcm+0.010*sweep}
+ 523.8n {vcm+0.010*sweep} 524n {vcm+0.020*sweep}
+ 559.8n {vcm+0.020*sweep} 560n {vcm+0.030*sweep}
+ 595.8n {vcm+0.030*sweep} 596n {vcm+0.040*sweep}
+ 631.8n {vcm+0.040*sweep} 632n {vcm+0.050*sweep}
+ 667.8n {vcm+0.050*sweep} 668n {vcm+0.060*sweep}
+ 703.8n {vcm+0.060*sweep} 704n {vcm+0.070*sweep}
+ 739.8n {vcm+0.070*sweep} 740n {vcm+0.080*sweep}
+ 775.8n {vcm+0.080*sweep} 776n {vcm+0.090*sweep}
+ 811.8n {vcm+0.090*sweep} 812n {vcm+0.100*sweep}
+ 847.8n {vcm+0.100*sweep} 848n {vcm+0.110*sweep}
+ 883.8n {vcm+0.110*sweep} 884n {vcm+0.120*sweep})
vcn cns 0 pwl(0 {vcm+0.120*sweep}
+ 55.8n {vcm+0.120*sweep} 56n {vcm+0.110*sweep}
+ 91.8n {vcm+0.110*sweep} 92n {vcm+0.100*sweep}
+ 127.8n {vcm+0.100*sweep} 128n {vcm+0.090*sweep}
+ 163.8n {vcm+0.090*sweep} 164n {vcm+0.080*sweep}
+ 199.8n {vcm+0.080*sweep} 200n {vcm+0.070*sweep}
+ 235.8n {vcm+0.070*sweep} 236n {vcm+0.060*sweep}
+ 271.8n {vcm+0.060*sweep} 272n {vcm+0.050*sweep}
+ 307.8n {vcm+0.050*sweep} 308n {vcm+0.040*sweep}
+ 343.8n {vcm+0.040*sweep} 344n {vcm+0.030*sweep}
+ 379.8n {vcm+0.030*sweep} 380n {vcm+0.020*sweep}
+ 415.8n {vcm+0.020*sweep} 416n {vcm+0.010*sweep}
+ 451.8n {vcm+0.010*sweep} 452n {vcm-0.000*sweep}
+ 487.8n {vcm-0.000*sweep} 488n {vcm-0.010*sweep}
+ 523.8n {vcm-0.010*sweep} 524n {vcm-0.020*sweep}
+ 559.8n {vcm-0.020*sweep} 560n {vcm-0.030*sweep}
+ 595.8n {vcm-0.030*sweep} 596n {vcm-0.040*sweep}
+ 631.8n {vcm-0.040*sweep} 632n {vcm-0.050*sweep}
+ 667.8n {vcm-0.050*sweep} 668n {vcm-0.060*sweep}
+ 703.8n {vcm-0.060*sweep} 704n {vcm-0.070*sweep}
+ 739.8n {vcm-0.070*sweep} 740n {vcm-0.080*sweep}
+ 775.8n {vcm-0.080*sweep} 776n {vcm-0.090*sweep}
+ 811.8n {vcm-0.090*sweep} 812n {vcm-0.100*sweep}
+ 847.8n {vcm-0.100*sweep} 848n {vcm-0.110*sweep}
+ 883.8n {vcm-0.110*sweep} 884n {vcm-0.120*sweep})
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

.control
set num_threads=1
.include $ROOT/benches/vco_code_search.inc

* SWEEP
alterparam sweep = 1
reset
save v(ph0) v(half)
tran 10p 950n 0 20p
echo "vdiff_v freq_mhz" > vco_lin.txt
* Each plateau is read from 14 ns after its step, once the V-to-I has settled, over two periods where they fit.
let k = 0
while k < 25
  let vd = -0.24 + 0.02*k
  let tstart = (20 + 36*k + 14)*1e-9
  let tend = (20 + 36*(k + 1))*1e-9
  unlet ta tb tc
  meas tran ta when v(ph0)=v(half) rise=1 td=$&tstart
  meas tran tb when v(ph0)=v(half) rise=2 td=$&tstart
  meas tran tc when v(ph0)=v(half) rise=3 td=$&tstart
  if tc < tend
    let f = 2/(tc - ta)/1e6
    echo "$&vd $&f" >> vco_lin.txt
  else
    if tb < tend
      let f = 1/(tb - ta)/1e6
      echo "$&vd $&f" >> vco_lin.txt
    end
  end
  let k = k + 1
end
let f0 = freq[best]
echo "trim_code = $&best"
echo "f0_mhz = $&f0"
.endc
.end
