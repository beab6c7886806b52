REAQ modulator, DC transfer from a zero state
.include $ROOT/design/reaq_modulator.spice
.include $ROOT/design/reaq_integrator.spice

.param tramp=100n
.param trelease=400n
.param tsettle={trelease + 32*10n}
.param tstop={tsettle + 128*10n + 20n}
.param trim_bit0=1 trim_bit1=1 trim_bit2=0
.csparam vin_c={vin}
.csparam vdd_c={vdd}
.csparam first_edge_c={tramp + 5n}
.csparam tsettle_c={tsettle}
.csparam tstop_c={tstop}
.csparam trelease_c={trelease}

* SUPPLY AND REFERENCE
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vref vref_src 0 PWL(0 0 {tramp} 0.5)
Rref vref_src vref 50

* INPUTS
Vinp vinp_src 0 PWL(0 0 {tramp} {0.9 + vin/2})
Vinn vinn_src 0 PWL(0 0 {tramp} {0.9 - vin/2})
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* CLOCK
* the first rising edge comes 5 ns after the ramp, and the falling edges update q
Vclk clk_src 0 PULSE(0 {vdd} {tramp + 5n} 100p 100p 4.9n 10n)
Rclk clk_src clk 50

* RESET AND TRIM
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease + 100p} {vdd})
Rrst rst_src rst_n 50
Vt0 trim0_src 0 PWL(0 0 {tramp} {vdd * trim_bit0})
Vt1 trim1_src 0 PWL(0 0 {tramp} {vdd * trim_bit1})
Vt2 trim2_src 0 PWL(0 0 {tramp} {vdd * trim_bit2})
Rt0 trim0_src trim0 50
Rt1 trim1_src trim1 50
Rt2 trim2_src trim2 50

Xdut vdd 0 vinp vinn vref clk rst_n trim0 trim1 trim2 q0 q1 reaq_modulator
Cq0 q0 0 5f
Cq1 q1 0 5f

.control
set num_threads=1
save v(q0) v(q1) i(vdd) v(xdut.voutp) v(xdut.voutn)
tran 50p $&tstop_c uic

* MEAN CODE
* q changes 50 ps after each falling clock edge, so each code is read 2.5 ns after the rising edge.
* The waveforms are put on a 50 ps grid first, because meas would print every read as a figure.
linearize v(q0) v(q1) vdd#branch v(xdut.voutp) v(xdut.voutn)
let start = first_edge_c + ceil((tsettle_c - first_edge_c) / 10n) * 10n
let stop = start + 128 * 10n
let grid = 50p
let total = 0
let misses = 0
let k = 0
while k lt 128
  let index = floor((start + k * 10n + 2.5n) / grid + 0.5)
  let code = -1
  let code = floor((2 * v(q1)[index] + v(q0)[index]) / vdd_c + 0.5)
  if code lt 0
    let misses = misses + 1
  end
  let total = total + code
  let k = k + 1
end
let mean_code = total / 128
let error_pct_fs = 100 * abs(mean_code - (1.5 + 3 * vin_c)) / 1.5

* SUPPLY POWER OVER THE MEASURED WINDOW
let first = floor(start / grid + 0.5)
let last = floor(stop / grid + 0.5)
let power_mw = -mean(vdd#branch[first, last]) * vdd_c * 1e3

* INTEGRATOR AFTER RESET
* magnitudes read at the rising edges from the 16th after release up to the window, -1 where a read fails
let vdiff = v(xdut.voutp) - v(xdut.voutn)
let vout_release_mv = -1
let vout_release_mv = 1e3 * abs(vdiff[floor((trelease_c - 1n) / grid + 0.5)])
let window_mean = 1e9
let window_mean = mean(vdiff[first, last])
let release_edge = first_edge_c + ceil((trelease_c - first_edge_c) / 10n) * 10n
let vout_settle_mv = -1
if window_mean lt 1e8
  let vout_settle_mv = 0
end
let k = 16
while k lt 32
  let deviation = -1
  let deviation = 1e3 * abs(vdiff[floor((release_edge + k * 10n) / grid + 0.5)] - window_mean)
  if deviation lt 0
    let vout_settle_mv = -1
    let misses = misses + 1
  end
  if deviation gt vout_settle_mv and vout_settle_mv ge 0
    let vout_settle_mv = deviation
  end
  let k = k + 1
end
if vout_release_mv lt 0 or vout_settle_mv lt 0
  let misses = misses + 1
end

* a failed read leaves no figure, so the run fails instead of printing a wrong mean
if misses eq 0
  echo "mean_code = $&mean_code"
  echo "error_pct_fs = $&error_pct_fs"
  echo "power_mw = $&power_mw"
  echo "vout_release_mv = $&vout_release_mv"
  echo "vout_settle_mv = $&vout_settle_mv"
else
  echo "error: $&misses codes could not be read"
end
.endc
.end
