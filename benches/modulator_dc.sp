REAQ modulator, DC transfer from a zero state
.include $ROOT/design/reaq_modulator.spice
.include $ROOT/design/reaq_integrator.spice

.param vin=0.3
.param tramp=100n
.param trelease=400n
.param tsettle={trelease + 32*10n}
.param tstop={tsettle + 128*10n + 20n}
.param trim_bit0=0 trim_bit1=1 trim_bit2=0
.csparam vin_c={vin}
.csparam vdd_c={vdd}
.csparam first_edge_c={tramp + 5n}
.csparam tsettle_c={tsettle}
.csparam tstop_c={tstop}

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
Vt0 trim0 0 PWL(0 0 {tramp} {vdd * trim_bit0})
Vt1 trim1 0 PWL(0 0 {tramp} {vdd * trim_bit1})
Vt2 trim2 0 PWL(0 0 {tramp} {vdd * trim_bit2})

Xdut vdd 0 vinp vinn vref clk rst_n trim0 trim1 trim2 q0 q1 reaq_modulator
Cq0 q0 0 5f
Cq1 q1 0 5f

.control
set num_threads=1
save v(q0) v(q1) i(vdd) v(clk)
tran 10p $&tstop_c uic

* MEAN CODE
* q changes 50 ps after each falling clock edge, so each code is read 2.5 ns after the rising edge
let ncycles = 128
let total = 0
let misses = 0
let k = 0
let start = first_edge_c + ceil((tsettle_c - first_edge_c) / 10n) * 10n
while k < ncycles
  let t_read = start + k * 10n + 2.5n
  let q0k = -1
  let q1k = -1
  meas tran q0k find v(q0) at=$&t_read
  meas tran q1k find v(q1) at=$&t_read
  if q0k < 0 or q1k < 0
    let misses = misses + 1
  end
  let total = total + round((2 * q1k + q0k) / vdd_c)
  let k = k + 1
end
let mean_code = total / ncycles
let ideal = 1.5 + 3 * vin_c
let error_pct_fs = 100 * abs(mean_code - ideal) / 1.5
let t_end = start + ncycles * 10n
meas tran idd avg i(vdd) from=$&start to=$&t_end
let power_mw = -idd * vdd_c * 1e3
* a failed read leaves no figure, so the run fails instead of printing a stale mean
if misses = 0
  echo "mean_code = $&mean_code"
  echo "error_pct_fs = $&error_pct_fs"
  echo "power_mw = $&power_mw"
else
  echo "failed reads: $&misses"
end
.endc
.end
