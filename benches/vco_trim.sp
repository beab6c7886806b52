REAQ VCO trim search, free-running frequency and ceiling
.param bit0=1 bit1=1 bit2=0 rail=0

* SUPPLIES AND REFERENCE
* The reference has its own supply source, so vsup carries the ring's current alone.
vsup vdd 0 pwl(0 0 2n {vdd})
vsref vdda 0 pwl(0 0 2n {vdd})
vrs vref_src 0 pwl(0 0 2n 0.5)
rrs vref_src vref 50
vhalf half 0 {vdd/2}
xref vdda 0 vref vocm ibota ibias ibdac reaq_vref

* REFERENCE LOADS
* the DAC with its units idle into 0.65 V, the OTA bias diode and the CMFB gate on vocm
xdac vdda 0 ibdac 0 0 0 dout dout reaq_dac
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

.control
set num_threads=1
let target = 200
let default = 3
let freq = vector(8)
let best = vector(1) - 1
let besterr = vector(1) + 1e9
let power = vector(1) - 1

* SEARCH
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam bit0 = $b0
      alterparam bit1 = $b1
      alterparam bit2 = $b2
      reset
      save v(ph0) v(half) i(vsup) v(vdd)
      tran 10p 380n 0 20p uic
      let code = 4*$b2 + 2*$b1 + $b0
      unlet ta tm tb
      meas tran ta when v(ph0)=v(half) rise=1 td=300n
      meas tran tm when v(ph0)=v(half) rise=4 td=300n
      meas tran tb when v(ph0)=v(half) rise=7 td=300n
      if abs((tb - tm) - (tm - ta)) > 0.01*(tb - ta)/2
        echo "error: ring not settled at code $&code"
        quit 1
      end
      let f = 6/(tb - ta)/1e6
      let freq[code] = f
      echo "f_code{$&code}_mhz = $&f"
      if abs(f - target) < besterr
        let besterr[0] = abs(f - target)
        let best[0] = code
      end
      if code = default
        unlet iavg vavg
        meas tran iavg avg i(vsup) from=300n to=380n
        meas tran vavg avg v(vdd) from=300n to=380n
        let power[0] = -iavg*vavg*1e3
      end
      destroy all
    end
  end
end

* CEILING
* Runs 0 and 1 hold the default code with the control at either rail, run 2 the fastest code at the upper rail.
let fastest = vector(1)
let fmaxcode = vector(1)
foreach c 0 1 2 3 4 5 6 7
  if freq[$c] > fastest
    let fastest[0] = freq[$c]
    let fmaxcode[0] = $c
  end
end
let ceiling = vector(3)
foreach run 0 1 2
  let pick = default
  let side = 1 - 2*($run = 1)
  if $run = 2
    let pick = fmaxcode
  end
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        if 4*$b2 + 2*$b1 + $b0 = pick
          alterparam bit0 = $b0
          alterparam bit1 = $b1
          alterparam bit2 = $b2
        end
      end
    end
  end
  alterparam rail = $&side
  reset
  save v(ph0) v(half)
  tran 10p 380n 0 20p uic
  unlet ta tm tb
  meas tran ta when v(ph0)=v(half) rise=1 td=300n
  meas tran tm when v(ph0)=v(half) rise=3 td=300n
  meas tran tb when v(ph0)=v(half) rise=5 td=300n
  if abs((tb - tm) - (tm - ta)) > 0.01*(tb - ta)/2
    echo "error: ring not settled at the ceiling, run $run"
    quit 1
  end
  let ceiling[$run] = 4/(tb - ta)/1e6
  destroy all
end
let fmaxdef = ceiling[0]
if ceiling[1] > fmaxdef
  let fmaxdef = ceiling[1]
end
let fmax = ceiling[2]

if best < 0 | power <= 0
  echo "error: search incomplete"
  quit 1
end
let f0 = freq[best]
let f0u = freq[default]
echo "f0_mhz = $&f0"
echo "trim_code = $&best"
echo "f0_untrimmed_mhz = $&f0u"
echo "fmax_default_mhz = $&fmaxdef"
echo "fmax_mhz = $&fmax"
echo "power_mw = $&power"
.endc
.end
