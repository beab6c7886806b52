* SUPPLY AND REFERENCE
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vref vref_src 0 PWL(0 0 {tramp} 0.5)
Rref vref_src vref 50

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
