REAQ reference, start-up from a zero state
.param tstop={tramp + 2u}
.csparam tramp_c={tramp}
.csparam tstop_c={tstop}

* SUPPLY AND REFERENCE
* vref stands for a reference that is up by the middle of the supply ramp
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vref vref_src 0 PWL(0 0 {tramp / 2} 0.5)
Rref vref_src vref 50

Xdut vdd 0 vref vocm ibota ibvco ibdac reaq_vref

* RECEIVING INPUTS
* the DAC with its units idle into 0.65 V, OTA and VCO bias diodes, and the CMFB gate on vocm
Vmd ibdac dac_in 0
Xdac vdd 0 dac_in 0 0 0 vdd vdd vdd dout dout reaq_dac
Vdout dout 0 0.65
XMOB ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVB ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cocm vocm 0 20f

* gear integration, because trapezoidal steps ring in the current read through Vmd
.options method=gear

.control
set num_threads=1
save vmd#branch
let tmax = tramp_c / 200
if tmax > 1n
  let tmax = 1n
end
tran 10p $&tstop_c 0 $&tmax uic

* SETTLING OF I_REF
* the last time the ibdac current is 1% away from its final value, counted from 99% of the ramp
meas tran iref_end find i(vmd) at=$&tstop_c
let err = abs(i(vmd) / iref_end - 1)
let t_out = -1
meas tran t_out when err=0.01 cross=last
if t_out > 0
  let t99 = 0.99 * tramp_c
  let settle = (t_out - t99) * 1e9
  if settle < 0
    let settle = 0
  end
  echo "settle_ns = $&settle"
  let iref_ua = iref_end * 1e6
  echo "iref_ua = $&iref_ua"
else
  echo "error: I_ref never comes within 1% of its final value"
end
.endc
.end
