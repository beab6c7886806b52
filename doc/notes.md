# Design notes

Failures met while building the first cut, with their cause and fix.

## Loop and model

- The first loop placement (C_f = 7 pF, effective R_z = 1 kohm) clipped 27 cycles of 16,384 at -3 dBFS in the ideal model, and 446 with every coefficient scaled by 1.35. The proportional path was too strong for a 2-bit code. We moved to C_f = 9 pF and an effective R_z of 300 ohm, which clips nothing over the spread and still keeps every pole within radius 0.79.
- The first SQNR figures at 620 kHz read 54 dB. The tone was generated on a bin of the record including its settling cycles, so it was not coherent with the analysed record and leaked past the guard bins. The tone is now placed on a bin of the analysed record.
- With Kvco at the planned 400 MHz/V (b = 0.47) the worst 128-cycle window residue over start phases and small input offsets was 0.54% FS, above the 0.4% budget. With the 330 MHz/V that the ring reaches at tt (b = 0.39) it is 0.33% FS. The model now takes the measured Kvco, and the test holds the residue to 0.4%.

## Reset

- Every modulator_dc run prints the integrator's differential output at release and its worst distance from the window mean over cycles 16 to 31. In the first CI runs two of them sat 92 and 121 mV from the window mean from cycle 16 (ff_hot, +0.3 V, sample 1 and ss_cold, -0.3 V, sample 2). The waveforms showed count slips in both, which pushed the integrator the wrong way after release (see the quantizer logic below).
- The reset-release record compared two 128-cycle means to 0.1% FS, which is finer than one code in 128 (0.52% FS), so it passed or failed by chance. It now judges the integrator instead. At release less than one code of charge may be left, which is 14.8 mV differential (6.67 uA for 10 ns on each 9 pF C_f). From cycle 16 the output must stay inside the range that the loop itself covers in the measured window, so no wind-up is left to unwind.

## Ring VCO

- With keepers about a tenth of the forward inverter, the ring latched at start-up with both outputs of every stage equal, since four inverting stages make an even common-mode loop. It showed at ss_cold and whenever the reference overshoot reached the ring. The keepers are now about 0.4 of the inverter, which costs some Kvco and linearity margin.
- Minimum-size switches gave about 1 ns of fixed delay in a 5 ns period, which bent the frequency against current and spread f0 by 1.4 at a fixed current. Wider forward inverters and mirrors with less overdrive cut the fixed delay to about 0.37 ns.
- The trim sinks and the ring sources had the same instance names, and ngspice said nothing. They were renamed and every earlier result was discarded.
- The linearity bench first searched the trim code at the first step of its control staircase and picked code 7. The staircase is now scaled by a parameter that is zero during the search.
- The first trim range (-16% to +38%, default code 2) reached 408 MHz at ff_hot and 429 MHz at the fast extreme with the top code and the control at a rail. Above 387 MHz the advance wraps modulo 32 and the loop drives the ring faster still. The range is now -15% to +20% with default code 3, and the control pair's tails were cut from 12 to 11 uA. The fastest case is now 381.8 MHz at the fast extreme.
- A series PMOS limiter on the ring supply barely clamped at the fast extreme and slowed the top code at ss_cold to 187 MHz, because its limit follows the bias too. Low-Vt NMOS in the ring raised the fast extreme to 432 MHz. Both were dropped.
- Tails of 10 uA would have held the fast extreme at 372 MHz, but the control pair compressed and the linearity at ss_cold rose to 2.5%. A ceiling that does not follow the bias is still needed for margin.
- The drawn ring's wiring puts about 15.2 fF on each ring node, against the 10 fF estimated on the schematic. On the extracted core the untrimmed f0 at tt fell from 197.9 to 176.9 MHz, and the top code at ss_cold reached only 185.9 MHz. XMS and XMK were widened by 13% (12.4 and 8.08 um), which gives 193.9 MHz untrimmed at tt and 200.2 MHz at code 7 at ss_cold (extracted, with the equal-length bias copies).
- On the schematic before that resize, the crossings run found the ring stopped at trim code 4 at ss, 1.62 V, -40 C with the passives low. On the extracted, resized core a run of code 4 at that crossing (scratch deck, tran from a zero state) oscillates at 219.4 MHz.
- On the extracted core the linearity misses its row at every corner (1.97 % at tt, 2.61 % at ss_cold, 1.70 % at ff_hot) and at four crossings (1.50 to 3.71%, worst at 105 C). The frequency bends down above about +0.1 V of control (317 MHz/V at zero, about 250 MHz/V at +0.17 V at ff_hot). The row is listed in signoff/pending.
- Cause, from scratch decks on the extracted netlist with the pair's tails and source resistor varied one at a time (tt, ss_cold, ff_hot; these decks are not kept): the control pair with 11 uA tails and 10 kOhm between its sources compresses beyond about +-0.11 V of control, and the ring's frequency is concave in its current, so both bend the gain down above zero control. Doubling both tails gave 1.32 % at tt; the resistor's length barely mattered.
- Attempt 1 on the drawn core (not kept): the 5.3 uA floor XMF fed the sp tail instead of vpd, the sn tail XMTN was doubled to 22 uA (a third tail row of ten N pairs), and XRD lengthened to 13 kOhm (l = 14.3), so the pair runs out on the XMCP side first and its low side bends against the ring's high side. Drawn and extracted (DRC, LVS and pex passed, 3539.9 um2), `signoff sim` of vco_linearity and vco_trim gave 0.83 % at tt, 1.27 % at ss_cold and 0.71 % at ff_hot, and the VCO benches of benches/crossings.py gave 0.63 to 1.45 % at all five crossings, so the linearity was met everywhere. It was not kept, because at the upper rail the pair passes both tails into vpd: 38.3 uA instead of 27.3 uA plus trim. The counter ceiling (code 7, control at the upper rail) rose to 425.4 MHz at ff_hot, 422.7 MHz at ring_fast and 391.7 MHz at ss_cold_rc_low, against 387 MHz. With the floor into the pair's tail, the ring at the lower rail ran on the trim current alone (45 MHz at ss_cold), and on the core's own bench at ss_cold the operating point held the ring latched at code 7 with the control at the upper rail; in a scratch deck a start value on every ring node (one edge in the first stage) started it in its first period.
- What the first attempt shows: a linear pair wants tails large against the control swing, and the ceiling wants a small total at the rail, where every tail flows into the ring. A floor straight into vpd lowers the ratio of the rail current to the zero-control current, and a larger sn tail raises it. In numbers: the row's +-50 MHz takes about +-27 % of the ring current I0 at zero control, the pair compresses with the share of its sn tail that this swing uses, and at the upper rail the ring takes I0 plus that whole tail. So the ratio of the rail current to I0 is about 1 + 0.27 / share (1.67 with the drawn share of about 0.4, 2.0 in attempt 1), and the ceiling of 387 MHz against 349.8 MHz on the drawn core at ff_hot allows about 1.9 by a first-order estimate, a share of about 0.3, where attempt 1 needed about 0.27 and the scratch decks with the sn tail at 1.5 times gave 1.59 % at ss_cold. A larger pair alone cannot meet both rows. The next attempt needs a limit on the ring current that does not follow the bias, or a ring whose frequency is less concave in its current (by the fixed delay of about 0.37 ns in 5 ns, the ring's own bend is about 0.5 % of span), and neither has been tried.

## Quantizer logic

- Isolated full-scale codes (a 3 among 0s, a 0 among 3s) appeared after release at ss_cold and ff_hot. We saved the clock, ph0, the logic clock clko and the codes of ss_cold, -0.3 V, sample 2 and compared each code with the ring's true advance from the ph0 crossings. The slips came at 11.2 to 11.5 steps a clock, and clko was the complement of the clock: the sampler buffered it through three inverters. The logic therefore sampled the Gray counter on the falling edge, 5 ns after the flip-flops sampled the ring, and registered the selects on the next rising edge. The counter was then read 8 f T/2 - 8 steps away from the sampled fine state, outside the two-state margin of the A/B table once the ring runs under about 150 MHz (12 steps a clock), and the loop delay became a whole clock instead of half. clko now comes from a single inverter after clkb, as clks does. Every modulator_dc run now counts slips against the ring's advance (row count_slips).
- `<` and `>` inside a `.control` block are read as output redirection, and ngspice wrote a stray file. Control scripts use `lt`, `gt` and `ne`.
- `ngspice vlnggen` exits 0 when Verilator fails. The make rule removes the old library first and fails when none is written.
- A missing d_cosim library is not fatal in ngspice: the outputs stay at 0. The smoke deck checks the reset pattern in every run, so a missing library fails it.
- Icarus does not accept constant bit selects of function arguments inside `always_comb`. They were rewritten with shifts and size casts.
- A plain asynchronous reset of the Gray counter and its shadow makes P jump by 8 when the release lands in fine states 0 or 1. The counter is released by a flop clocked by cclk4, at the start of state 4.
- A two-flop reset synchronizer on ph4 delayed the first quantizer clock to the fourth after release. One flop is enough, because it has half a ring cycle to settle.
- A reset of the DWA pointer would freeze the code-1 and code-2 pattern during reset. The pointer has no reset, and an out-of-range value is brought back by the default branch.
- Icarus is X-optimistic: the clamp returned 0 for an unknown difference, and `if (run)` took its else branch on x, so the first reset testbench passed with unknown state inside. The reset testbench now counts x and z on every output bit from the first falling clock edge.
- The counter is cleared only through `running`, on a ph4 edge during reset, so the ring must run while rst_n is low. The testbenches keep it running, as the modulator does.
- Icarus 13 crashed on a queue inside an automatic task. The self-checking testbench keeps its expected codes in a fixed array.
- A decision of the flip-flops moved by 2.3 steps against the counter made the correct RTL fail, as the A/B table allows for two states. The testbench moves the decision by up to 1.8 steps, which is enough to show a wrong coarse-count table.
- The stock flow missed the half-period path by 0.94 ns at ss_100C_1v60 with 5% derate: the counts are registered on the same rising edge as d, so the subtraction, clamp and DWA step all fell in the half period. The code is now formed for all 32 phases from the reference, and the pointer and selects for all four codes from the pointer, so the counts and d only select (3699 um2 of cells against 3304 before).
- The coarse/fine skew read 1.27 ns at the slow corner against 0.64 ns. The flow had built a two-level tree on each ring clock and buffered the count nets, while clk reached the sampling register at 0.49 ns. cclk0 and cclk4 now get no tree (CTS only on clk), and the count nets are kept as synthesised. The skew is 0.376 ns slow and 0.079 ns fast.
- The outputs missed their 1.5 ns budget after the falling edge by 0.094 ns through the port buffers, which the flow now leaves out. A sky130hd mux4 took 1.27 ns in the half-period path and is excluded from synthesis. The count_a to count_b path keeps only 0.11 ns of setup slack at 400 MHz at the slow corner.

## Reference and integrator

- ibdac was 1 to 3% off, because the DAC's input sits at 1.10 V and the plain low-Vt mirror ran at another drain voltage than its diode. The reference branch and the ibdac and vocm outputs are cascoded.
- The reference cascode was biased from a stacked low-Vt diode and fell into triode at ff_hot (1.2% error). A plain PMOS diode on a constant sink now holds the gate, since its threshold tracks.
- A 2 fF wire load on a node with no device made the operating point singular, and ngspice silently fell back to a transient start with ibdac 19% off. The capacitor was removed.
- pfet_01v8 at W = 0.42 um and L = 20 um stops at ss with a parameter error (Pclm). The start-up pull-up uses L = 8 um.
- Two stacked long pull-ups made the start-up kick slow. One gives 77 to 168 ns.
- Trapezoidal integration rang in the current read through the ammeter of the start-up bench and gave a false 2000 ns. That bench uses gear.
- A default `.param tramp` in the deck overrode the value that signoff sets. Parameters that a row sweeps are not given defaults in the deck.
- At ss_cold the OTA output common mode fell to 0.37 V, since the tail lost current with 0.2 V across it and the fixed PMOS sources were weak. Three quarters of each source now follows the CMFB, the PMOS reference is cascoded, and the tail and input pair are wider.
- The CMFB loop had 42 degrees of margin, because the 250 kohm sense node with about 60 fF made a pole inside the loop. Bypass capacitors across the sense resistors and a smaller CMFB pair give 74 to 90 degrees.
- Injecting only at vocm under-read the CMFB loop gain by 10 dB through the CMFB pair's finite common-mode rejection. The bench uses two runs.
- The integrator loop bench repeated the integrator's devices with the amplifier inputs cut. The passive network is now a subcircuit of its own, so the bench cuts the loop without a copy.
- The bias copies XMO1 to XMO6 were L = 1 um devices without a cascode beside the cascoded L = 2 um XMR, so their ratio to I_ref moved with process and drain voltage and the ring's bias with it. The untrimmed ring spread from 155.5 MHz (ss_cold) to 237.5 MHz (ff_hot), 82 MHz, in the vco_trim record of commit f3d4d8a. With copies of XMR's length (W = 5.8 um, for the same current at tt), vco_trim on the schematic of commit e0facc5 gives 165.6 MHz (ss_cold) to 233.8 MHz (ff_hot), 68.2 MHz, over tt, ss_cold, ff_hot, ring_slow and ring_fast. Cascoding them from pc as well (W = 6.13 um) gives 162.8 to 234.6 MHz, 71.8 MHz, because exact copies follow only I_ref and its poly resistor, while the plain copies gain a little current where the ring is slow. We kept the plain L = 2 um copies. Every case trims into 197.5 to 202.1 MHz, and fmax_mhz is at most 371.8 MHz (ring_fast), down from 381.8 MHz. vref_pm (81.5 to 83.8 deg), vref_startup (at most 185.9 ns, ss_cold with the 100 ns ramp, where pb now drives five times the gate area) and ota_gain (44.7 to 45.8 dB) still meet their rows at tt, ss_cold and ff_hot (signoff sim of signoff/reaq.toml, same schematic).

## Integrator noise

The model takes its thermal noise from a .noise run of the integrator deck (benches/model/integrator.sp, 1 kHz to 1.25 MHz, input-referred). It read 118 to 122 uV rms, against the 70 uV of the noise budget, and in the SNDR budget of ss_cold sample 2 it took 4.04 dB from the ideal loop. We split it by device with a scratch copy of that deck at tt, which prints each device's input-referred share and its flicker and channel parts:

| source | share before, uV rms | mostly |
|---|---|---|
| OTA folding sinks XMSN, XMSP (W 18, L 1) | 43 each | flicker |
| DAC unit sinks (three) and their replica XMsr | 41 each | channel noise, 35 uV of it |
| reference load XML1, XML2 (W 2, L 2) | 25 each | flicker |
| reference mirror XMR, XMD | 23 each | channel noise |
| OTA input pair | 12 each | flicker |
| R_in | 22 each | resistor |

- The folding sinks and every NMOS on ibias in the OTA are now L = 4 um at the same W. Their overdrive rises from 0.19 to 0.36 V at tt, so the NMOS cascode bias resistor is 41.5 um (0.43 V) to keep the sinks saturated. Each sink now gives 15 uV.
- The reference load and its copy XMPS are W = 4, L = 4 um, the same W/L at four times the area.
- DAC sinks of W = 12, L = 16 um (four times the area) removed only their flicker part, 41 to 37 uV each, and made vb settle so slowly that dac_toggle read 0.0021 code. They were not kept.
- The input-referred noise is now 102 to 105 uV rms (model bench, tt and ss_cold with 5 samples). What remains is set by the DAC's unit current and its headroom under the 0.65 V virtual grounds (the units' channel noise), and by the reference and replica noise that rides on every unit. A low-pass filter on the sinks' gate would remove the second part (about 58 uV of the 104), but it must be bypassed during reset to settle, so it needs rst_n in the DAC. It was not built.
- ota_gain (43.6 to 45.1 dB), integrator_pm (88.3 to 89.1 deg), cmfb_pm (76.0 to 94.6 deg), vref_pm (68.7 to 74.0 deg), vref_startup (121.5 ns) and dac_toggle_error (3.18e-05 code at tt) still meet their rows on the schematic (signoff sim at tt, ss_cold and ff_hot; vref_startup and dac_toggle at tt only).

## OTA gain at ff and 1.62 V

ota_gain read 39.65 dB at ff, 1.62 V, 105 C with low passives, a crossing that the crossings configuration did not hold until then (signoff sim of benches/crossings.toml with the deck of ef160c7). That deck now biases the OTA from reaq_vref as the modulator does, and the crossing is ff_hot_1v62_rc_low.

- At 1.62 V the 1.0 V output common mode leaves 0.61 V for the PMOS source and its cascode. The sources XMQP and XMFP had 0.33 V across them for a vdsat of 0.28 V, and the cascode XMKP 0.28 V for 0.22 V, so its gm/gds fell to 7.8 and the upper output resistance to about 0.46 Mohm.
- The 600 kohm sense resistors loaded each output in parallel with it, and they are lower still with low passives.
- The folding sink XMSP has 0.41 V across it for a vdsat of 0.44 V at this corner. It was not changed, because more cascode bias takes the same margin from XMCP.
- The sense resistors are now 1.2 Mohm, which gives 41.53 dB at the crossing (make crossings at cbbc920, doc/runs/crossings.txt). Cascodes of W = 48 um lower their Vsg by 57 mV and give the sources 0.38 V (41.06 dB alone, 43.33 dB with the longer resistors).
- Both changes together (e1367f9) missed release_settling at ss_cold_rc_low, vin = -0.3 V, in make crossings: the last clipped cycle moved from 8 to 36. Each change alone gives 8 (resistors) and 6 (cascodes) cycles there. In both runs the output common mode is still rising after release, from 0.67 V (before) and 0.72 V (both changes) to about 0.9 V by 600 ns after release, and the ring advance rings around the code-0 edge with a period of about ten cycles. With both changes it dips to 13.80 steps at cycle 35, against a lowest 14.07 after cycle 8 before. Only the resistors were kept.
- In the model bench (signoff sim at cbbc920 and at ef160c7, not kept as records) the lowest SNDR of five ss_cold samples goes from 57.46 to 57.56 dB, single samples move by -1.31 to +0.41 dB, and the noise estimate by at most 0.02 uV rms. Without mismatch tt goes from 60.25 to 61.50 dB and ff_hot from 61.21 to 61.04 dB. With five samples at tt and ff_hot the lowest case is 59.96 dB (ff_hot sample 2), and no case clips a cycle, where ff_hot sample 4 clipped one before.
- model_agreement at tt, vin = +0.3 V moved from two counts apart (1.042 %FS) to one (0.521 %FS), and the other five cases agree exactly (`make model-agreement` at cbbc920).
- The slow rise of the output common mode at 1.62 V and -40 C is not changed here and was not analysed further.
- At tt, ss_cold and ff_hot ota_gain is 46.94 to 47.93 dB, integrator_pm 88.23 to 88.98 deg and cmfb_pm 77.95 to 96.72 deg (`make loops` at cbbc920, doc/runs/loops.txt).
- With mismatch the ota_gain deck read 35.0 to 39.4 dB at ff_hot_1v62 before this change (signoff sim, three samples). The three sample decks, rerun by hand with the operating point printed, hold the outputs 0.23, 0.41 and 0.22 V apart, because the deck's DC point is open loop and carries the OTA's offset times its gain to the outputs. Those reruns read 36.4 to 39.5 dB, and why they differ from the signoff sim run was not looked into. The row is held without mismatch, and a reading at such an operating point does not give the gain at zero output difference.

## Spectrum and quantizer errors

The spectrum bench (`make spectrum`) runs the whole modulator from a zero state with the sources, reset and trim of modulator_dc and a -3 dBFS differential tone at 341.8 kHz, which is 7 cycles of the 2048-cycle record taken after 32 settling cycles. The codes are read as in modulator_dc. SNDR is taken over 1.25 MHz with a Hann window. The band noise is given in dBFS, and the bins of the tone and of its second and third harmonics are replaced by the mean of the band's other bins. The run takes about 2.8 CPU hours on one thread, and `make spectrum` writes its record to `doc/runs/spectrum.txt` with the same figures of the ideal loop model beside it.

### XSPICE trtol

We ran modulator_dc at tt on the schematic, commit abc1fb8, once as it is and once with `set xtrtol=7` (runs `build/dc_base` and `build/dc_xt`).

| vin | figure | trtol 1 | trtol 7 |
|---|---|---|---|
| +0.3 V | mean code | 2.39062 | 2.39062 |
| +0.3 V | power (mW) | 1.1007 | 1.1026 |
| -0.3 V | mean code | 0.60156 | 0.59375 |
| -0.3 V | error (%FS) | 0.104 | 0.417 |
| both | CPU time (min) | 31.7 | 23.9 |

At -0.3 V the mean moved by one code in 128, so the spectrum bench keeps the trtol of 1 that XSPICE forces and pays about a third more CPU time.

### Phase-step widths

The phase_steps bench holds the VCO at zero control and its default trim, fed as in vco_trim, and drives the real sampler. Its clock runs 1/320 of a ring period slower than the ring, so the sampling point walks across one ring period in 1/40-step increments, and each flip-flop's 0-to-1 decision marks the start of one fine state. Figures from the schematic, `make phase-steps` at commit d8a1cd0 (`doc/runs/phase_steps.txt`):

| corner | ring (MHz) | widest step | narrowest step | even/odd alternation of the boundaries |
|---|---|---|---|---|
| tt | 197.9 | 1.016 | 0.983 | 0.0025 |
| ss_cold | 155.5 | 1.020 | 0.983 | 0.0039 |
| ff_hot | 237.5 | 1.016 | 0.990 | -0.0006 |

The bench resolves 0.025 step, so every width is within its resolution of 0.02 step of ideal. With the measured tt boundaries the model gives 67.7 dB against 68.4 dB with even steps (16384-cycle record), which is within its scatter. The alternation at which the model starts to lose SNDR (0.1 step) is about 25 times the largest one found.

### Model sensitivity

`make sensitivity` (`doc/runs/sensitivity.txt`) runs the loop model at the bench's tone with one mechanism at a time. The 2048-cycle record scatters by 2 to 3 dB from case to case, so the 16384-cycle figures are used here. All are model figures.

| case | SNDR (dB) | H2 (dBc) | H3 (dBc) |
|---|---|---|---|
| DAC step half a period late, otherwise ideal | 68.4 | -95 | -82 |
| DAC step 0.6 period late | 68.8 | -91 | -83 |
| VCO gain, f0 and cubic fit at tt | 69.0 | -94 | -78 |
| boundaries as measured at tt | 67.7 | -93 | -82 |
| DAC error of 0.00087 code a toggle (tt) | 61.7 | -63 | -86 |
| DAC error of 0.0041 code a toggle (ss_cold) | 49.3 | -49 | -80 |
| DAC error of -0.00047 code a toggle (ff_hot) | 65.5 | -69 | -82 |

- The model used to switch the DAC at the sampling edge, while `poles()` and `ntf()` assume half a period. `dac_delay` now sets the step (default 0, as before). Half a period and 0.6 period cost nothing, so the loop delay of the circuit is not a cause.
- The VCO curvature at tt comes from a cubic fit of the vco_linearity staircase within +-0.16 V (schematic, tt): 340 MHz/V, -26.5 MHz/V^2 and -0.70 GHz/V^3 about 197.9 MHz. The loop needs -12 mV of control to reach 193.75 MHz, where the cubic term cancels most of the quadratic one, so H2 stays below -90 dBc and H3 at -78 dBc costs about 1 dB.
- The one-sided control pair takes only the current of its vctlp side. Its curvature is inside the vco_linearity fit above, and its common-mode gain matters only with common-mode ripple on voutp and voutn, which the spectrum run records.

### DAC charge per toggle

The dac_toggle bench switches one unit every 10 ns and every 40 ns into 0.65 V and compares the mean differential currents. A unit that switches more often delivers more charge, so the error is a charge per toggle rather than a mismatch, and DWA does not shape it. Figures from the schematic, `make dac-toggle` at commit 334fd1e (`doc/runs/dac_toggle.txt` now holds the figures of the complementary selects below):

| corner | unit current (uA) | error a toggle (code) | longer pulse of the selected side (ps) |
|---|---|---|---|
| tt | 6.67 | 0.00087 | 17.4 |
| ss_cold | 6.21 | 0.0041 | 82.5 |
| ff_hot | 7.27 | -0.00047 | -9.4 |

With DWA the number of units that switch each clock follows the code, so this error gives mostly H2. It is the only mechanism found that costs more than 2 dB: the model puts the tt case at 61.7 dB with H2 at -63 dBc and the ss_cold case at 49 dB, below the specification's 60 dB. The spectrum run at tt shows whether the transistors agree.

The cause is the select path of each unit. selp passes two inverters, so each of its transitions has one PMOS-driven and one NMOS-driven edge. seln passes the first inverter and then the always-on transmission gate, so it rises through two PMOS-driven edges and falls through two NMOS-driven ones. The pulse width of the steering pair therefore follows the PMOS-to-NMOS strength ratio, which is lowest at ss_cold (pfet_01v8 threshold 1.08 V at 1.62 V).

Resizing within the present topology does not fix every corner (scratch runs of the same bench on copies of reaq_dac). Widening the first inverter's PMOS from 1 to 1.4 um brings tt to 1.2 ps but leaves ss_cold at -51 ps and moves ff_hot to +17 ps. A higher crossing point from stronger pull-ups and 0.42 um pull-downs in the second inverter and the gate made ss_cold worse (-73 to -91 ps). No size change is made. The proposed fix is to drive seln and selp through paths with the same edges:

- take the complement of each select from the logic's falling-edge register and pass both selects through two equal inverters, or
- add a cross-coupled inverter pair between selp and seln, so that both switch at one crossing.

The target is an error of 0.0002 code a toggle (4 ps) at every corner, where the model gives H2 below -75 dBc and no loss of SNDR at tt. Either fix changes the unit's netlist or the logic's ports, so it needs the DAC bench, a spectrum run and the review.
- A cross-coupled inverter pair between selp and seln, tried on copies of reaq_dac with the dac_toggle bench (W = 0.42 um, L = 0.15, 0.3 and 0.5 um), made the error worse at every corner: 63 to 97 ps at tt, 170 to 320 ps at ss_cold and 26 to 59 ps at ff_hot. The pair slows the edge that must overturn it. The complementary selects from the logic's register remain the fix to build, and until then the DAC error is the largest known loss of SNDR.

### Equal select paths

The select path was rebuilt inside the unit, with no change to the logic's ports. selp is sel through two inverters, and seln is sel through the always-on gate and then a copy of the second inverter, so both switch gates are driven by equal inverters from edges of about equal delay. Three tries, each run with `signoff sim signoff/reaq.toml dac_toggle --corner tt,ss_cold,ff_hot` on the schematic (error a toggle in codes):

| try | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| before | seln through the first inverter and the gate | 0.00087 | 0.0041 | -0.00047 |
| 1 | both inverters of the old path with 2 um pull-ups and 0.42 um pull-downs, so the switches make before they break | -0.00075 | 0.0019 | -0.0015 |
| 2 | equal select paths as above, all inverters 1 um over 0.5 um | -0.000052 | 0.00070 | -0.00086 |
| 3 | try 2 with the first inverter and the gate doubled, 2 um over 1 um | -0.00031 | 0.00040 | -0.00054 |

Try 1 only moved the error, because the first inverter's rise and fall then differ by a factor of about three and both switches share it. In tries 2 and 3 the error is set by the difference between the first inverter's rise and fall delays, halved, and a faster first inverter shrinks it. Try 3 is kept: the worst case falls from 0.0041 to 0.00054 code (11 ps), which the model sensitivity above puts at about 65 dB. The 4 ps target is still missed at ff_hot and ss_cold.

### Complementary selects

Equal select paths inside the unit still leave the difference of the first stage's rise and fall delays, and the register that drives sel adds its own clock-to-output rise and fall difference, which no single-ended select can cancel. The logic now registers the complement of each select (selb) on the same falling edge in a flip-flop of its own. Each unit drives selp from selb and seln from sel through two equal inverters. A select change then moves one register output up and the other down. The rising sel and the falling selb of one change are the falling sel and the rising selb of the next, so the switch that turns on and the switch that turns off see the same edges in both directions, and the registers' rise and fall delays cancel. The first inverter and the gate are gone, so each unit has four driver devices instead of eight. The sink, cascode and steering pair are unchanged, so the unit current and its mismatch and noise are unchanged.

The DAC gains the ports selb0 to selb2 and the logic the output selb[2:0]. d_cosim carries {selb, sel, q} in its 8-bit output vector, and every deck that parks the DAC ties selb high.

| try | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 4 | complementary selects from the logic, two equal inverters 1 um over 0.5 um | 0.000032 | 0.000027 | 0.000031 |
| 5 | try 4 with both inverters doubled, 2 um over 1 um | 0.000032 | 0.000032 | 0.000029 |

The figures come from `signoff sim signoff/reaq.toml dac_toggle --corner tt,ss_cold,ff_hot -j 2 --samples 0` on the schematic, with sel and selb from two ideal sources of equal 60 ps edges, as the d_cosim bridges give them. The row dac_toggle_error now holds the magnitude of the error to 0.00015 code (3 ps of pulse) at the three corners.

The whole modulator still converts with try 5: `signoff sim signoff/reaq.toml modulator_dc --corner tt --samples 0 --at vin=0.3` (extracted VCO core, the DAC from its schematic) gave a mean code of 2.3906, 0.625 %FS, no slips and 1.154 mW, the same code and error as the dc_transfer record of e4914f4. The loop model of the bench `model` at tt gave 63.2 and 62.1 dB at the trimmed f0 with try 4, against 62.1 and 61.6 dB in doc/runs/model.txt, and its own DAC deck read the toggle error as 0.000000 code.

Mismatch moves the error, because the two inverters and the two switches then cross at different times. With `--samples 2` (the same two seeds for every try) the error lay here:

| try | tt | ss_cold | ff_hot |
|---|---|---|---|
| 3 | -0.00047 to -0.00038 | 0.00032 to 0.00080 | not run |
| 4 | -0.000135 to 0.000103 | not run | not run |
| 5 | 0.000011 to 0.000048 | -0.00018 to 0.00053 | -0.000021 to 0.000069 |

Try 5 is kept. Its worst sample at ss_cold is below that of try 3 but still above 0.00015 code, because ss_cold is also where the error follows a skew most (below). Two samples only show the trend, and the row runs without mismatch, so this is not covered yet.

The two selects must arrive together. A skew between them turns the crossing into a gap on one edge and an overlap on the other, which is not symmetric. Scratch decks (the same sources, a 300 to 700 ns window and two runs in place of four, so they read about 0.00003 code above the bench; not kept) gave these errors, with a positive skew for selb late:

| inverters (P over N) | skew | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 um over 0.5 um | 0 | 0.000064 | 0.000056 | 0.000063 |
| 1 um over 0.5 um | 5 ps | 0.00016 | 0.00027 | 0.000077 |
| 1 um over 0.5 um | -5 ps | not run | -0.00015 | not run |
| 1 um over 0.5 um | 31.7 ps | -0.00017 | 0.00105 | -0.0016 |
| 1.5 um over 0.5 um | 31.7 ps | -0.00082 | 0.00079 | not run |
| 2 um over 0.42 um, switches make before they break | 31.7 ps | -0.00157 | not run | not run |
| 2 um over 1 um | 0 | not run | 0.000062 | not run |
| 2 um over 1 um | 5 ps | not run | 0.00028 | not run |

The sensitivity is worst at ss_cold, about 0.00004 code a toggle per ps of skew, and the inverters' size does not change it. sel and selb must therefore reach the units within about 3 ps of each other. This is a rule for the placement and routing of the six select registers and their wires, which the flow does not check yet. We ran the stock flow on the new logic once (flow/run.sh with one core in place of four, in a scratch copy): no violations, 0.0805 ns of setup slack (slow) and 0.2113 ns of hold slack (fast), coarse skew 0.357 ns. OpenSTA on that routed database, with the SDC's 10 fF on every output, put selb within 2.6 ps of sel at the slow Liberty corner (selb2 against sel2, the mean of the rising and falling pairs) and within 1.2 ps at the fast one. The wires from the logic to the DAC units are not in that figure. A difference between the registers' rise and fall delays is not part of it: with sel and selb both rising 20 ps later than they fall, the scratch deck gave 0.000066 code at ff_hot, as without it.

## Spectrum on the extracted VCO core

`make spectrum` at e4914f4 (extracted VCO core, tt, 2048 cycles, 51.6 CPU minutes) gave 58.7 dB SNDR, H2 at -59.3 dBc and one count slip in the record, against 69.1 dB and H2 at -88.5 dBc from the ideal-parameter model on the same tone (doc/runs/spectrum.txt). The slip is the first seen since the clko fix, and the 160-cycle modulator_dc runs of CI do not reach it. Cause not found yet: the waveforms around the slip (clk, ph0, clko, q) have not been read, and the second harmonic has not been separated from the slip (the record with the slipped cycle removed has not been computed). The model with block parameters is still to be built, so the 3 dB comparison of model and transistors is open.

## Supply sensitivity

`make supply` at e4914f4 with local changes: the VCO at zero control, default trim code, moves 6.7 MHz/V at tt and 12.7 to 13.0 MHz/V at ss_cold and ff_hot with the reference on the same supply (extracted core). The integrator referred to its input rejects the supply by 18.6 dB at 1.25 MHz in the worst of three mismatch samples at ss_cold (24.3 dB at tt); at nominal it is above 180 dB, so the rejection is set by mismatch alone (doc/runs/supply.txt). A noisy motor-drive supply therefore needs filtering ahead of the IP's supply pin.

## Model with block parameters

The model bench (`benches/model_bench.py`) runs the extracted ring, the DAC, the integrator and the sampler-to-DAC path at its corner and sample and fits the loop model to them. At the three corners without mismatch (`make model-record`, doc/runs/model.txt):

- The integrator's proportional term R_z - 1/gm is not the 300 ohm that the placement assumed. The fit to the .ac response gives -91 ohm at tt and -392 ohm at ff_hot with no lag, and at ss_cold +542 ohm behind a 3.7 ns lag (about +200 ohm at 1 to 10 MHz). The OTA's gm at tt is lower than the 0.60 mS that R_z was sized for. The model shows little loss from it: moving R_z - 1/gm from -91 to +500 ohm at tt changes SNDR by less than 1.5 dB in every case.
- The thermal noise from .noise is 117 to 122 uV rms in 1.25 MHz, referred to the differential input. It is an estimate, and the ring's phase noise is not in it. Against a -3 dBFS sine it alone would allow about 69 dB, and it sets the SNDR at low input levels.
- The loop delay from the rising clock edge to the half step of the DAC current is 0.63 to 0.65 of a period.
- At the trimmed f0 the model meets 60 dB at every corner (60.8 to 63.0 dB). At the edges that trimming may leave, 185 and 215 MHz, it falls to 51 to 58 dB. Taking out the VCO's quadratic and cubic terms alone brings tt back from 55 to 63 to 64 dB, so the VCO's bend above +0.1 V and below -0.1 V of control is the limit, the same bend that misses vco_linearity. A ring that is not re-centred on 193.75 MHz must hold a control offset of up to 0.07 V, where the bend gives H2 and H3.
- The phase-step widths are not measured in the bench. A walking clock across the ring with the sampler attached cost about four times the ring alone, and 72 clocks resolved only 0.125 step, against widths within 0.02 step of ideal in the phase-step record. The resolution alone put boundary errors of up to 0.13 step into the model. The model bench therefore keeps ideal boundaries, and `make phase-steps` stays the record of the widths.

The model was set beside the transistor spectrum of e4914f4 (`make model-compare`, doc/runs/model_vs_spectrum.txt), with the block parameters of tt at the default trim code (the code that record ran) and that commit's DAC error of 0.00087 code a toggle. SNDR agrees within 0.1 dB (58.8 against 58.7) and H2 within 1.5 dB. Two figures differ by more than 3 dB:

- Band noise from 0.6 to 1.25 MHz is 4.5 dB higher in the model. The model adds the .noise estimate of 119 uV rms, and the transistor run has no device noise because ngspice devices are silent in transient. Without that noise the two would be expected to agree, which was not run.
- H3 is 3.5 dB higher in the model (-68.3 against -71.8 dBc). The cubic term is fitted over +-0.18 V of control, while the loop swings the control by about 0.05 V at -3 dBFS, so the fit may overstate the bend near zero. This was not separated further, and the transistor record of 2048 cycles also holds one count slip.

### Lags, noise seeds and agreement

The integrator fit up to 30 MHz could not tell the amplifier's lag from R_z, since (R_z + 1/sC_f)/(1 + s tau) is 1/sC_f + R_z - tau/C_f to first order. At tt and ff_hot tau fell to 1e-21 s. Two real poles fitted to 100 MHz met at one value and missed the response by 0.02 rms, because the response peaks by 22 % at 100 MHz at tt. The lag is now 1 + tau s + tau2 s^2 with both terms bounded at zero, so the poles may be a complex pair, and it fits within 0.003 to 0.010 rms. At tt it gives R_z - 1/gm = -54 ohm, tau = 0.38 ns and tau2 = 0.49 ns^2, and the amplifier reads 45.9 dB of DC gain and a unity-gain frequency of 415 MHz as loaded in the integrator deck. At ss_cold the figures are +419 ohm, 45.1 dB and 63 MHz, and at ff_hot -231 ohm, 45.1 dB and 124 MHz with no second pole. The integrator deck does not load the outputs with the ring's control pair, so the unity-gain frequency is high by that load.

At ff_hot tau2 came out as 3.5e-38 s^2, and the second-order section of the model then was too stiff for the matrix exponential. The loop ran a constant record and the bench failed. Lags under 1 ps are now left out of the model.

The ring follows a 0.06 V control step with a lag of 1.80 ns at tt, 1.46 ns at ss_cold and 2.19 ns at ff_hot. The rising and falling edges of ph0 give lags 0.25 ns apart, because the ring's duty moves with its frequency, so the bench takes their mean over the six steps. The lag falls from about 2.2 ns at the slow end of the curve to 1.4 ns at the fast end.

One noise draw moved the model's SNDR by about 2 dB. Every case now runs four fixed seeds, and the lowest is kept. The 24 runs of a bench run go as lanes of one loop, which takes about 4 s of CPU time against 12 s for six single runs before.

With the new parameters, moving R_z by -300 to +1500 ohm changes the lowest SNDR of the six cases by less than 1 dB at tt (54.3 to 54.9 dB), ss_cold (50.2 to 51.2 dB) and ff_hot (56.9 to 57.3 dB), and the SNDR at the trimmed f0 stays within 0.7 dB. The edges of the trim are set by the VCO's bend, not by the proportional path, so no new R_z is proposed and integrator_loop was not run on a changed copy.

## Ring decks from the operating point

CI of a clean clone at 8ccd555 took 7835 s, over the two hours that a CI run may take. The ring decks were the largest part that the design did not need: each started from a zero state with the supplies ramped in 2 ns, and the model bench, vco_trim and vco_linearity waited 230 to 350 ns of every ring transient for the reference. The waveforms of model, ss_cold sample 3 (ph0 and the reference's nodes x, pb, og, nd, pc and ibias, 700 ns at a constant control of -0.18 V) show why: the ring runs 35 % fast while pb rises, and still 0.03 % fast at 260 ns; it settles to 1e-5 only at about 300 ns. The reference's nodes at 690 ns equal the operating point to 0.1 mV.

Fix: the ring decks (benches/model/ring.sp, vco_trim.sp, vco_linearity.sp, vco_core_trim.sp) start from the operating point with dc supplies and `.ic v(ph0)=0`, which the operating point needs to leave the ring's metastable point. The ring is then within 0.45 % in its second period and within 1e-5 from its third, so every read starts at least three periods in. The model bench reads the first plateau in two halves and fails if they differ by more than 0.2 % (it caught tt sample 2 when the first read started in the second period). Whole-modulator runs (modulator_dc, model_agreement's transistors) still start from a zero state, since there the start-up and reset are under test.

Checked against CI of 8ccd555 at one corner each: model tt sample 1 gives the same ring curve within 1e-5, the same DAC toggle error and a loop delay 1 ps apart (SNDR 51.20 against 50.99 dB); vco_trim at ss_cold and ff_hot gives 200.11 and 201.01 MHz against 200.19 and 201.01 (the old one was 0.04 % fast at ss_cold, unsettled), the same codes and ceilings; vco_linearity at ss_cold 2.607 against 2.608 %; the drawn core's vco_trim at tt 204.075 MHz, the same as before. A model run takes 165 s on an unloaded core instead of about 400 s (scan 67 s, curve 44 s, DAC 17 s, delay 22 s, model 12 s); the DAC toggle and delay decks were shortened too (toggling from 21 ns and averaged over 100 to 340 ns; reset released at 40 ns and the delay read after 70 ns).

The CI run of 2d0192c then took 18 minutes for the spec rows, but two of the fifteen model runs gave no value: tt sample 3 failed the settled-start check (142.431 then 142.825 MHz) and ff_hot sample 2 found fewer than two ring edges between 14 and 30 ns. Their ph0 waveforms (build/signoff/reaq/spec/model/*/curve/ring.txt of that run) show the cause: the ring did not oscillate at first. At ff_hot sample 2 ph0 stayed at 0 V until its first rise at 23.9 ns, and at tt sample 3 it stayed at 1.8 V until 14.7 ns. Holding ph0 only holds a buffer output; the ring itself started at its metastable point, and only the buffer's gate-drain capacitance kicked it out, slowly or not at all depending on the mismatch sample. The first VCO attempt (Ring VCO above) showed the other failure of the same start: the operating point found a latched ring.

Fix: the four ring decks include benches/ring_start.inc, which holds the ring's own nodes for the operating point at one instant of a running ring with one edge in its first stage (n0 and n5 to n7 high, n1 to n4 low). In a scratch deck of the drawn core (ss_cold, code 7, control at the upper rail) the ring then rose first at 3.2 ns and its period was within 7e-4 of final from the first cycle and within 3e-5 from the tenth.

## Spectrum at the 215 MHz edge

The model_sndr row moves the trimmed ring's curve to 185 and 215 MHz, and those cases set its figure. To see whether the transistors lose as much there, the spectrum record was run at tt with trim code 5, which leaves the ring at 214.7 MHz (`make spectrum-code5` at 5cbd781, doc/runs/spectrum_code5.txt, extracted VCO core, 59.3 CPU minutes), and set beside the model of tt with its ring moved to 214.70 MHz (`make model-compare-code5`, doc/runs/model_vs_spectrum_code5.txt). SNDR agrees within 0.34 dB (59.55 on the transistors against 59.90), H2 within 0.45 dB and H3 within 2.74 dB, so the loss at the edge is the circuit's and not the model's. With the ring at 194 MHz (code 3, the record of e4914f4 with its older DAC) the transistors gave 58.66 dB; the DAC's charge error a toggle was 0.00087 code then against 0.00034 now.

The band noise from 0.6 to 1.25 MHz is 5.6 dB higher on the transistors (-65.57 against -71.17 dBFS), and 5 to 10 MHz 3.1 dB higher. The transistor spectrum rises from about 1.07 MHz (bins 22 and 24 to 27 at -66 to -71 dBc, against -75 to -90 dBc in the model) and meets the model again by 1.37 MHz; below 1 MHz it lies under the model, whose .noise estimate the transistors lack. The record holds one slip (a phase read one step off at record indices 1276 and 1277, codes 0 and 2 where 1 and 1 were due); with those two codes set right the band noise moves by 0.7 dB only, so the slip is not the cause. What was looked at: the spectrum of the transistor codes bin by bin against the model with and without noise, and the slip. Cause not found; the model's ideal phase-step boundaries and the code-4 curve that it moves to 214.7 MHz (Kvco and bend of code 5 were not measured) are the first suspects, and neither was tried.

## Count slips in the spectrum records

The slip count used to compare each code with the ring's real-valued advance and allowed one code either way. The logic's step boundaries do not sit on the readout's steps, which it takes from the ph0 crossings. In the modulator_dc run of fecce3c (tt, -0.3 V) the codes match the floored phases only if the boundaries are placed about 0.5 step later, and even then 22 of 158 codes are one off, with the boundary of one fine state about 0.2 step later than the others. One code either side of the real advance therefore leaves no margin, and a phase read one step off near such a boundary can count. The readout now forms the due code from the floored true phases at the two sampling edges, minus 14 and clamped as the logic clamps, counts a slip only when the read code is two or more away, and does not judge a code when either phase lies within 0.05 step of a step edge (`near_edge_codes`, 36 of 158 codes in that run).

- Code-5 record (doc/runs/spectrum_code5.txt, 5cbd781). We ran it again at fecce3c, whose modulator decks are those of 5cbd781, and got the same figures to the last digit (59.5526 dB SNDR). The codes 0 and 2 at record indices 1276 and 1277 share one sampling edge, at 13.485 us, where the readout places the ring 0.68 step past a step edge. The logic read that edge one step low, and the real advances of 14.95 and 14.98 steps put the second code 1.02 above its real-valued due code, so the old count gave one slip. Against the floored phases both codes are one off, as are 1174 of the 2078 codes after release, and none is two or more off. The new count gives 0 slips, with 414 codes not judged. It is not a count slip.
- Record of e4914f4 (doc/runs/spectrum.txt). The record holds the figures alone (slips 1, advances 14.25 to 16.73 steps, no clipped code), not the codes or the waveform, and that commit's DAC differs from the present one, so its run cannot be repeated at fecce3c. Which code counted, and whether it was a one-step read of the kind above or a whole ring cycle, would need the waveform of that run, which no committed record holds. It was not run again here.

## VCO linearity, attempt 2: regulated follower V-to-I

We replaced the degenerated pair by a V-to-I whose followers run at a fixed current, so that their sources copy the control and the whole difference falls across the source resistor. Each side has an lvt NMOS follower (W = 4, L = 1 um) at 4.4 uA from a long PMOS source, a PMOS shunt (W = 4, L = 1 um) from vdd into the source node that supplies the resistor current, and a 17.6 uA tail. A copy of the vctlp shunt feeds an lvt NMOS mirror into vpd (W = 8, L = 1 um), cascoded by a pair whose gate is a quarter-size copy of the input side at 5.5 uA, so that the mirror cuts off near 22 uA and the ring current at the upper rail is fixed by bias. XRD became 20 kohm, the floor 2.66 uA, XMPB a full copy of XMPD and XMND 4.5 um, to give the sinks' mirror four times its old area. The core was drawn (DRC and LVS clean) and re-centred with XMS at 13.8 um and XMK at 9.0 um.

- The V-to-I alone, in a DC sweep with a fixed 20.6 uA bias and vpd held at vdd - 0.65 V (scratch deck, not kept), deviates 0.1 to 0.2 % of span from its line over +-0.17 V at tt and ss_cold, against 1.4 to 1.5 % for the old pair in the same deck, and its cubic term is about 4 uA/V^3 against 88. At ff_hot it is 0.2 to 0.5 %, with the bias held where the reference would raise it.
- On the drawn core (doc/runs/vco_attempt2.txt, commit 5d444a9) the ring trims to 201.5 MHz at tt and 194.4 MHz at ff_hot, and the counter ceiling is 302.0 MHz at tt and 355.2 MHz at ff_hot, so the clamp holds the ceiling where the old pair had it. vco_linearity missed: 1.70 % at tt, and at ss_cold the curve flattens above +0.14 V (235 to 240 MHz), so the sweep never reaches f0 + 50 MHz and the fit gives no figure.
- Cause at tt: with a linear current the ring's own curve is left. Its frequency step per 20 mV falls from 6.1 to 5.0 MHz across the sweep of the scratch schematic with 15.2 fF on each ring node, about 16 % over a 2:1 frequency range, which is more than the 0.37 ns fixed delay explains. The follower loop is also slow where its shunt carries little current: a 20 mV step settles with a 63 % time of 9 ns at -0.16 V and 5 ns at +0.16 V in the scratch deck, so the bench's read 7 ns into each plateau is not settled and bends the curve further. In the loop model with the default parameters a first-order lag of up to 12 ns on the control moves the SNDR by 2.4 dB at most (66.4 to 69.4 dB over two tones, scratch script, not kept).
- Cause at ss_cold: the clamp's bias stack (two lvt diodes under a PMOS source) has too little headroom at 1.62 V, so the mirror cuts off near 21 uA, below the current that +50 MHz needs.
- Not kept: the design went back to the degenerated pair, and this is the second recorded attempt on the row. The next attempt needs a predistortion of the ring's concave curve (or a ring that is less concave), a faster follower loop, and a clamp bias that keeps its headroom at ss_cold.

The trim spread under mismatch was not run on this design. From the device areas, the first suspects are XMND (1 um2 at L = 0.5 um) and XMPB (1.5 um2), which set every sink current of the ring together, and the summing diode XMPD (3 um2); this estimate has not been checked by a mismatch run.

## VCO linearity, attempt 3: bias-limited follower V-to-I with a predistorting mirror

We kept the follower V-to-I of attempt 2 and changed three things.

- The clamp is gone. The sn side has the smaller tail (9.9 uA against 17.6 uA) and its follower runs at 0.55 uA (XMFN at W = 0.5 um, an eighth of XMFP at an eighth of its current, so both Vgs match). Once the resistor takes the whole sn tail the control gains no more current, so the rail current is set by bias, with no stacked bias devices to lose headroom at ss_cold. The shunt keeps the line until its current nears zero, a soft limit about 0.55 uA wide.
- The output mirror has a 0.6 kohm resistor (XRPD, res_high_po_1p41, l = 1.5 um) in the source of its diode only. The output device then sees the diode's Vgs plus the resistor's drop, so the mirror's slope rises with its current. In a scratch DC sweep of the mirror alone (not kept) its slope falls 3.7 % from 6 to 21 uA at tt without the resistor, because of channel-length modulation, and rises 15 % with 0.74 kohm (11 % at ff_hot, 20 % at ss_cold). The ring's own curve falls about 16 % in slope over the row's range (scratch schematic with 15.2 fF on each ring node: 1.44 % of span at tt with a linear V-to-I), so the resistor cancels most of it. XMVC is 7/8 of XMVD, since the resistor raises the mirror's gain.
- The linearity bench read one ring period 7 ns after each control step. The new V-to-I settles in about 10 ns, and more slowly where the sn shunt nears its limit (the first period after a step at ss_cold, +0.2 V, was 0.5 % longer than the settled ones, in saved waveforms of v(xvco.sp) - v(xvco.sn)), so the curve held its settling. The plateaus are now 36 ns and each is read from 14 ns after its step, over two periods where they fit. The static curve is what the row asks; the lag is in the model (vco_lag_ns).

The ring was re-centred on the extracted core (XMS 13.5 um, XMK 8.8 um), and the layout draws the new devices with the tails in three rows, each symmetric about its middle. DRC and LVS are clean.

- Extracted core, no mismatch (doc/runs/vco_linearity.txt, make vco-curves at e4c88d4): 0.92 % of span at tt, 0.84 % at ss_cold and 0.95 % at ff_hot, with k3 of -119.1, -146.5 and -123.0 MHz/V^3. The degenerated pair gave -680.2 MHz/V^3 at tt (a vco_linearity run of f4122ad at tt with the bench's new cubic fit, not kept as a record). At the crossings (doc/runs/crossings_vco.txt) the row is met at three and missed at ff_hot_1v62 (1.823 %) and ring_slow (1.768 %), where the slope also rises below -0.1 V.
- Trim, ceiling and floor (doc/runs/vco_trim.txt, make vco-trim): the ceiling (code 7, upper rail) reaches 373.85 MHz at ff_hot, over the project's own 370 MHz row and under the counter's 387 MHz. A smaller sn tail lowers it, but ss_cold needs about 8 uA of resistor current at f0 + 50 MHz, and the soft limit must stay beyond that. The ring's spread over the corners is the cause: at code 3 it runs at 160.6 MHz at ss_cold and 233.5 MHz at ff_hot, so code 7 at ff_hot starts near 290 MHz at zero control.
- Two variants were run and not kept: a 1.1 uA sn follower (ceiling unchanged, ff_hot 1.23 % on the scratch schematic, since the soft limit reached into the range) and a sn shunt of W = 1, L = 0.5 um to speed up its gate (ff_hot 1.215 % extracted, with less headroom near the limit, and vco_lag_ns moved only from 7.2 to 6.9 ns at ff_hot).
- The ring's control lag is now 5.5 to 7.5 ns (model bench, vco_lag_ns), against 1.5 to 2.2 ns with the old pair. Where it comes from was not found: the follower loops and the two mirror nodes each estimate under 1 ns from their gm and capacitance, and shrinking the sn shunt's gate moved it by 0.3 ns. The next thing to read is the step response of v(xvco.vo) and v(xvco.vpd) in the model's curve deck.
- The model's cubic was fitted from -0.18 to +0.18 V, and the +0.18 V point now lies where the V-to-I nears its limit, which the loop never reaches (its control stays below about +0.1 V, since the codes hold the ring under 212.5 MHz and the lowest centre is 185 MHz). The fit now leaves it out. At the recorded corners k3 moved from -214 to -131 MHz/V^3 at tt, -219 to -155 at ss_cold and -335 to -239 at ff_hot, and the worst model_sndr sample at ss_cold from 51.60 to 54.73 dB (doc/runs/sndr_budget.txt).

## VCO curve and ceiling, attempt 4 (not kept)

The model's SNDR at the trim edges follows the VCO's local quadratic k2 + 3 k3 v0 more than any other block figure. With the tt parameters of the model bench and k2 alone set to zero, the lowest case rose from 59.1 to 63.3 dB. Scanning k2 in the model with the other parameters of each corner, the best k2 is about -10 MHz/V^2 at ss_cold, 0 at tt and -20 at ff_hot, against -27, -54 and -84 on the extracted core (doc/runs/vco_linearity.txt). A higher Kvco also helps, because the same bend then costs a smaller share of the control swing.

XRPD sets the mirror's expansion, so we ran it longer on copies of the extracted core (vco_linearity and vco_trim with the layout script's lengths, not kept):

| XRPD l, um | k2 ss_cold / tt / ff_hot, MHz/V^2 | k3 tt, MHz/V^3 | Kvco tt, MHz/V | ceiling ff_hot, MHz |
|---|---|---|---|---|
| 1.5 (drawn) | -27 / -53 / -84 | -120 | 335 | 373.9 |
| 3.0 | -4 / -34 / -73 | -174 | 376 | 388.7 |
| 5.0 | +25 / -14 / -48 | -349 | 430 | 408.9 |

Longer XRPD moves every corner's k2 up by about the same amount, so the corner spread of k2 (about 75 MHz/V^2) stays. It also raises f0 and the ceiling. With l = 3.0 um, XMVC at 6.6 um (f0 back on the trim) and the sn tail at 8.8 uA, the ceiling fell to 369.77 MHz at ff_hot. That variant gave the model 59.42 dB at ss_cold (58.09 before), 60.82 dB at tt and 58.52 dB at ff_hot, but the smaller tail pulls the upper limit into the range at ff_hot (1.18 % of span, k3 -378 MHz/V^3), so it misses the 1.0 % aim there, and it was not kept.

The control lag has one source. In the model's curve deck at tt, after a 0.03 V step of each control input, sp follows with a half-time of 0.65 ns, while sn takes 5.7 ns (t90 10.7 ns), and xp, xn, vo and vpd follow sn. The sn follower runs at 0.55 uA, so its loop with the shunt XMGN is slow. A faster sn side needs more follower current, which moves the soft limit into the range (attempt 3).

## VCO trim spread under mismatch

This was run on f4122ad, with the degenerated control pair. The third V-to-I keeps every shared bias and ring device at its size but XMS and XMK (13.5 and 8.8 um) and adds XMFN (0.5 by 1 um), whose offset was not ranked. Its sizes below were not applied: they move f0 across the corners and slow the vpd node, so they need their own re-centre and a loop-model run.

In a mismatch sample signoff loads the kit's continuous models (libs.tech/combined/continuous) with MC_MM_SWITCH = 1 and `.option seed` set to the sample number. Every transistor instance, and so every drawn finger of the extracted core, draws its own Gaussian shift of delvto. The models have no current-factor term (their deltox and mulu0 lines are commented out), so beta mismatch is never drawn, and we left it out too. For nfet_01v8 the kit scales the whole delvto, mismatch included, by (0.008·8/L + 0.992)(0.035·7/W + 0.965)(0.001·56/(W L) + 0.999). This factor is 1.4 to 1.6 on the 0.55 and 0.665 um fingers of the l = 1 bank and 2.7 to 3.2 on the ring's 0.15 um NMOS. In one signoff sample (ss_cold, sample 2) and in 60 samples of the scratch deck below, the spread of the draws matched these sigmas within about 10 %.

| Device | sigma(Vt) per instance (W, L in um) | Coefficient |
|---|---|---|
| nfet_01v8 | 3.356 mV·um / sqrt(W L), times the factor above | sw_mm_vth0_sky130_fd_pr__nfet_01v8 |
| nfet_01v8_lvt | 5.456 mV·um / sqrt(W L) | sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt |
| pfet_01v8_lvt | 10.89 mV·um / sqrt(W L) | sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt |

The coefficients are in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice and the factor is in models_fet.spice of the same folder. The discrete models of libs.tech/ngspice (corners/tt.spice, which includes libs.ref/sky130_fd_pr/spice/*__mismatch.corner.spice, and parameters/invariant.spice) have the same 3.356e-3 for nfet_01v8, but 13.89e-3 for pfet_01v8_lvt in its L = 0.5 um bins, and they add toxe and voff terms. signoff does not load them, so they were not used.

### Spread on today's core

The 3-bit trim leaves about 4.5 % above code 0 at ff_hot and 5 % below code 7 at ss_cold, so sigma of f0 must stay under about 1.5 % of f0. The drawn core has two to three times that.

| Run | Corner, code | f0, no mismatch (MHz) | Samples | sigma (MHz) | Range (MHz) |
|---|---|---|---|---|---|
| `signoff sim` vco_trim, extracted | ss_cold, 7 | 200.11 | 5 | 4.14 | 192.56 to 204.17 |
| `signoff sim` vco_trim, extracted | ff_hot, 0 | 201.01 | 5 | 4.51 | 194.07 to 205.32 |
| scratch, extracted | tt, 3 | 194.28 | 40 | 7.93 (4.1 %) | 178.8 to 209.9 |
| scratch, extracted | ss_cold, 7 | 198.88 | 40 | 9.73 (4.9 %) | 179.5 to 218.1 |
| scratch, extracted | ff_hot, 0 | 200.93 | 40 | 6.59 (3.3 %) | 189.4 to 214.3 |

Five samples say little about sigma. The scratch runs use the vco_trim fixture with the code fixed and seeds 1 to 40.

### Ranking

A copy of the schematic with every capacitor of the extracted core added was placed in the vco_trim fixture at tt, code 3 and zero control, with no mismatch. A DC source in series with one gate at a time moved that device's threshold by +-10 mV, which gives df0/dVt (f0 = 189.66 MHz). Each slope was multiplied by the device's sigma as drawn, with the fingers taken from the extracted netlist. The reference's part comes from the same method on reaq_vref (DC, current into ibias) and 7.19 MHz/uA of ibias.

| Device | W/L (um) | sigma(Vt) as drawn (mV) | df0/dVt (MHz/mV) | sigma(f0) (MHz) |
|---|---|---|---|---|
| XMPD | 6/0.5, lvt | 6.29 | 1.12 | 7.0 |
| reference ibias (XMR 2.96, XMO4-6 1.77, XMI1/2 1.13) | | 0.52 uA (0.44 uA in 60 samples) | 7.19 MHz/uA | 3.7 |
| XMB | 20.08/1 | 1.19 (0.77 as one device) | 2.52 | 3.0 |
| XMRA, XMRB (8 keepers) | 0.6/0.15 | 35.3 | 0.020 to 0.031 | 2.6 |
| XMNA, XMNB (8) | 1.5/0.15, two fingers | 19.4 (14.1 as one finger) | -0.034 to -0.043 | 2.1 |
| XMS1-4 | 12.4/0.5, lvt | 4.37 | -0.22 to -0.25 | 2.1 |
| XMPB | 3/0.5, lvt | 8.89 | -0.22 | 2.0 |
| XMTP, XMTN | 11/1 | 1.66 | -1.11, -0.27 | 1.9 |
| XMND | 2/0.5 | 5.05 | 0.38 | 1.9 |
| XMF | 5.32/1 | 2.22 | -0.68 | 1.5 |
| XMD0, XMD1 (on at code 3) | 1.33/1, 2.66/1 | 4.44, 3.14 | -0.15, -0.32 | 1.2 |
| XMCP, XMCN | 10/0.5, lvt | 2.44 | -0.33, 0.32 | 1.1 |
| XMK1-4 | 8.08/0.5 | 1.97 | -0.09 to -0.11 | 0.4 |
| ring PMOS, switches, buffers | | | | 0.3 |
| root-sum-square | | | | 10.2 (5.4 %) |

- The slopes were checked against sampling. In 60 samples of the same deck with mismatch on, the slopes times each sample's own delvto draws and ibias gave f0 with a correlation of 0.994 and a residual of 1.4 MHz rms (9.6 MHz predicted, 8.65 MHz sampled). On the extracted core 12 samples gave 8.9 MHz predicted against 7.65 MHz rms sampled (residual 1.7 MHz), so the drawn column reads about 15 % high. The keepers' slopes at +-35 mV were within 3 % of those at +-10 mV.
- XMPD is more than half the variance. It is an lvt PMOS, whose coefficient is 3.2 times that of nfet_01v8, at 3 um2 and a gm/Id of 7.6 V^-1, and its threshold moves all four starving sources together.
- XMB runs at a gm/Id of 17 V^-1 and moves every l = 1 copy into vpd together. Its narrow drawn fingers raise its sigma by 1.5 over one wide device.
- The ring's 0.15 um NMOS give 3.3 MHz, mostly through the kit's short and narrow factor. Twice their width (3.0 and 1.2 um) lowers f0 at tt from 189.7 to 161.1 MHz, so they need a ring redesign rather than area.
- With every shared bias device ideal, the ring, the reference and the control pair would still leave 5.1 MHz (2.7 %) at tt. Area on the bias devices cannot bring the mismatch alone under 1.5 %.

### Proposed sizes

The trim has to absorb the corners and the mismatch together. Some centering puts every 3-sigma sample in 190 to 210 MHz exactly when f0(ss_cold, code 7)·(1 - 3 sigma) / (f0(ff_hot, code 0)·(1 + 3 sigma)) is at least 190/210 = 0.905. Today this ratio is 0.77 on the extracted core. Doubling W and L of the bias mirrors keeps every ratio and current, cuts the mismatch by 1.3, and also lets f0 follow process, temperature and supply less, which raises the ratio to 0.94.

| Device | Today W/L (um) | Proposed W/L (um) | Gate area, today to proposed (um2) |
|---|---|---|---|
| XMPD | 6/0.5 | 12/1 | 3 to 12 |
| XMPB | 3/0.5 | 6/1 | 1.5 to 6 |
| XMS1-4 | 12.4/0.5 | 24.8/1 | 6.2 to 24.8 each |
| XMND | 2/0.5 | 4/1 | 1 to 4 |
| XMK1-4 | 8.08/0.5 | 16.16/1 | 4.04 to 16.16 each |
| XMB | 20.08/1 | 40.16/2 | 20.1 to 80.3 |
| XMF | 5.32/1 | 10.64/2 | 5.3 to 21.3 |
| XMD0, XMD1, XMD2 | 1.33, 2.66, 5.32/1 | 2.66, 5.32, 10.64/2 | 9.3 to 37.2 |
| XMTP, XMTN (tails of today's V-to-I) | 11/1 | 22/2 | 22 to 88 |
| all of the above | | | 103 to 413 |

- The l = 2 bank should be drawn with fingers of at least 4 um, where the kit's factor is under 1.07. XMNA and XMNB drawn as one 1.5 um finger lose a quarter of their sigma at no cost.
- The tails of the new V-to-I should take L = 2 um with the bank.
- XMS and XMK were not re-centred. The drawn core ran 2.4 to 4.6 % faster than this deck today, which is about the speed the proposal needs (see the check below).

Check in the same scratch deck (schematic with today's wiring capacitors, same seeds in both columns):

| Figure | Today | Proposed |
|---|---|---|
| f0, tt, code 3 (MHz) | 189.66 | 193.65 |
| sigma, tt, code 3, 60 samples (MHz) | 8.65 (4.5 %) | 6.67 (3.4 %) |
| f0, ss_cold, code 7 (MHz) | 190.18 | 216.63 |
| sigma and lowest of 40 samples, ss_cold, code 7 (MHz) | 11.99 (6.3 %), 158.5 | 9.71 (4.5 %), 192.5 |
| f0, ff_hot, code 0 (MHz) | 193.31 | 182.85 |
| sigma and highest of 40 samples, ff_hot, code 0 (MHz) | 7.22 (3.7 %), 216.2 | 5.52 (3.0 %), 197.8 |
| ratio of the criterion above | 0.72 | 0.94 |
| f0, tt, code 3, at -40 and 105 C (MHz) | 184.1, 191.5 | 193.1, 192.3 |
| f0, tt, code 3, at 1.62 and 1.98 V (MHz) | 187.0, 192.3 | 195.8, 191.9 |
| f0, ss and ff at 27 C and 1.8 V, code 3 (MHz) | 167.5, 219.6 | 177.1, 217.8 |
| vpd, ss_cold, code 7 (V) | 0.783 | 0.731 |
| vpd gate capacitance over gm of XMPD, tt and ff_hot (ns) | 0.93, 1.27 | 3.5, 4.5 |

- With the proposal the ranking at tt becomes XMPD 4.1 MHz, reference 4.2 MHz, keepers 2.5 MHz, forward ring NMOS 1.6 MHz and the control pair 1.3 MHz, with every other device under 1.2 MHz.
- On this deck 3 sigma at ss_cold, code 7 reaches down to 187.5 MHz and at ff_hot, code 0 up to 199.4 MHz, so the ring needs 1.3 to 5.3 % more speed. That centering must be done on the drawn core.
- The vpd node carries four times the gate area. Its time constant adds to the ring's lag on its control (1.79 ns at tt in doc/runs/model_parameters_tt.json), and the loop model with the proposal has not been run. The control pair loses 52 mV of headroom at ss_cold.
- Two other choices were tried. With L = 1 um at today's widths (area twice) XMPD gives the same 4.2 MHz, but f0 at tt falls 3 % to 183.9 MHz and vpd falls 0.15 V. Without mismatch it gives 200.0 MHz at ss_cold, code 7 and 175.9 MHz at ff_hot, code 0, which leaves less trim margin than the proposal (1.14 against 1.18 between the two without mismatch). pfet_01v8 in the vpd mirror at today's sizes drops vpd at tt to 0.63 V and f0 to 168.7 MHz, and it was not pursued.

What was run: `signoff sim signoff/reaq.toml vco_trim` with 5 samples at ss_cold and ff_hot on f4122ad (extracted core, build/mm_ss and build/mm_ff), and the scratch decks above (not kept). Not run: the proposal drawn or extracted, vco_linearity, the ceiling at code 7, the supply bench, the modulator and the loop model with the proposal. The attribution was run at tt only, and beta mismatch was left out.

## VCO curvature spread under mismatch

At ss_cold the worst model_sndr samples are those whose VCO curve bends most. We ran `signoff sim signoff/reaq.toml model_budget --corner ss_cold --samples 5 -j 1` on e0e53a9 (extracted core) and attributed the spread of k2 and k3 to single devices with scratch copies of the model's curve deck. The scratch scripts and decks are not kept.

Mismatch is drawn as described under "VCO trim spread under mismatch", with the coefficients of its table. The poly resistors draw too. In models_resistors.spice of the same folder, res_high_po's body has 2.06e-2 / sqrt(W L) of relative sigma (sw_mm_sky130_fd_pr__res_high_po) and each head 6.3e-2 / sqrt(W) (sw_mm_sky130_fd_pr__res_generic_po_head). That gives 0.82 % of XRD and 2.0 % of XRPD, whose 0.25 kohm head carries most of it.

### Spread and the curve deck's reading

The curve deck reads each 34 ns plateau from 13 ns after its step. Near +0.12 V the ring is still 0.75 MHz short of its settled frequency 16 ns after the step and settles to 1e-4 only after about 30 ns, so the reading bends the fitted curve down. With plateaus of 60 ns read from 38 ns, the extracted core at ss_cold, code 7, without mismatch gives k2 = -20.1 MHz/V^2 and k3 = -101.9 MHz/V^3, where the deck as it stands gives -30.5 and -155.4. The error depends on where the edges fall in the window, so it also varies between runs that differ slightly. Shifting the threshold of XMF by +10 mV and by -10 mV moved the reading from -30.5 to -24.5 and -23.5, while with long plateaus +-6 mV left k2 at -20.1 and -20.3.

Each sample's own deck was rerun with the long plateaus at the trim code that the bench picked.

| Sample | Trim code | f0 (MHz) | k2 as read (MHz/V^2) | k2 settled | k3 as read (MHz/V^3) | k3 settled | model_sndr (dB) |
|---|---|---|---|---|---|---|---|
| 1 | 7 | 182.93 | -6.65 | -0.24 | -183.7 | -131.0 | 58.74 |
| 2 | 6 | 202.70 | -50.42 | -36.44 | -158.4 | -87.9 | 54.73 |
| 3 | 7 | 189.34 | -13.43 | -8.52 | -123.4 | -97.2 | 57.63 |
| 4 | 7 | 197.38 | -47.25 | -36.57 | -130.0 | -78.2 | 55.81 |
| 5 | 7 | 187.28 | -4.56 | -4.55 | -94.6 | -109.7 | 60.77 |

The settled k2 has a standard deviation of 17.8 MHz/V^2 over the five samples (21.5 as read). Most of the spread is static, and the reading adds 0 to -14 MHz/V^2 of its own.

### Ranking

The extracted core was placed in the curve deck at ss_cold, trim code 7, with long plateaus and no mismatch. A source in series with the gates of all fingers of one device raised and lowered its threshold by twice its sigma (5 to 30 mV), and XRD and XRPD were lengthened and shortened by 2 %. A current of 0.5 uA into ibias stands for the reference. The slopes were multiplied by each device's sigma as drawn, from the fingers of the extracted netlist. The ring devices were shifted in the first stage only, and their share is that slope times sigma times the square root of the number of like devices.

| Device | W/L (um) | sigma as drawn | dk2/dVt (MHz/V^2 per mV) | dk3/dVt (MHz/V^3 per mV) | sigma(k2) (MHz/V^2) | sigma(k3) (MHz/V^3) |
|---|---|---|---|---|---|---|
| XMGP | 4/1, lvt | 5.45 mV | -1.71 | 2.16 | 9.3 | 11.8 |
| XMVC | 7/1, lvt | 2.06 mV | 4.49 | -4.37 | 9.3 | 9.0 |
| XMOP | 4/1, lvt | 5.45 mV | 1.70 | -2.20 | 9.3 | 12.0 |
| XMVD | 8/1, lvt | 1.93 mV | -4.43 | 4.43 | 8.5 | 8.5 |
| XMPD | 6/0.5, lvt | 6.29 mV | -1.31 | 0.68 | 8.2 | 4.3 |
| XMTP | 17.6/1 | 1.31 mV | 1.92 | -2.90 | 2.5 | 3.8 |
| XMS1-4 | 13.5/0.5, lvt | 4.19 mV | 0.29 | -0.53 | 2.4 | 4.4 |
| XMFN | 0.5/1, lvt | 7.72 mV | -0.30 | 0.35 | 2.3 | 2.7 |
| reference ibias | | 0.52 uA | -4.10 per uA | 8.70 per uA | 2.1 | 4.5 |
| XMNA, XMNB (8) | 1.5/0.15 | 19.4 mV | 0.033 | 0.012 | 1.8 | 0.7 |
| XMB | 20.08/1 | 1.19 mV | -1.35 | 3.21 | 1.6 | 3.8 |
| XMIN | 0.55/2, lvt | 10.38 mV | 0.12 | -0.13 | 1.3 | 1.3 |
| XMIP | 4.4/2, lvt | 3.67 mV | -0.34 | 0.41 | 1.3 | 1.5 |
| XMDI | 4.4/1 | 2.62 mV | -0.43 | 0.90 | 1.1 | 2.4 |
| XMPB | 6/0.5, lvt | 6.29 mV | 0.17 | 0.73 | 1.1 | 4.6 |
| XMND | 4.5/0.5 | 2.82 mV | -0.31 | -1.32 | 0.9 | 3.7 |
| 14 others (XMIB, XMFP, XRPD, the keepers, XMK1-4, XMTN, XRD, the ring's PMOS, the trim DAC, XMGN) | | | | | 1.4 | 4.6 |
| root-sum-square | | | | | 20.9 | 24.4 |

- The ibias sigma is the tt figure of the trim spread notes. The five samples here moved ibias by -0.70 to +0.19 uA.
- Retrimming does not change the ranking. A current into vpd, which is what a trim step adds, moves f0 by 6.8 MHz/uA and k2 by only -0.4 MHz/V^2 per uA.
- The slopes were checked against the samples. The delvto of every instance, the resistances and ibias were read from the operating point of each sample's own deck and multiplied by the slopes. The prediction misses the settled k2 by 2.9 MHz/V^2 rms, and gives -38.3 and -41.8 for samples 2 and 4. In sample 4 XMGP, XMOP, XMVC and XMPD add -34 MHz/V^2 and XMVD +13.
- The follower XMFN and its source XMIN give 2.3 and 1.3 MHz/V^2. An offset at the follower moves the curve along the control axis, which changes k2 only by 3 k3 times the offset.

The five devices at the top carry the control current from the V-to-I to the ring, through the copy XMGP to XMOP, the output mirror XMVD to XMVC, and the summing diode XMPD to the starving sources. The predistortion that cancels most of the ring's bend is the drop across XRPD, about 9 mV at 13 uA. A threshold offset in a mirror whose current moves with the control changes the copy by the offset times gm, and since gm bends with the current, it adds a curvature of the same kind as XRPD's. In strong inversion that curvature per mV goes with the square root of W/L, so for a given current a device's share falls with L and hardly with W. On the output mirror the slope fell to 0.82 of today's at L = 2 um and to 0.53 at L = 4 um, with W kept. Larger area at a fixed W/L cuts it only as one over the square root of the area.

### Sizes

Each option was run on a copy of the schematic carrying every capacitor of the extracted core, in the same deck (ss_cold, code 7, long plateaus). Today's sizes give k2 = -24.8 MHz/V^2 on this copy against -20.1 extracted, and the same slopes within 15 % for the five top devices. The shares of the resized devices were measured on the copies (those of option A with XRPD at l = 3.3), scaled by their ratio to today's share on the copy, and put in place of the extracted shares in the ranking above. The lag is the curve deck's first-order fit over the six long steps (6.37 ns on the extracted core, where the bench's short plateaus read 6.0 ns).

| Option | f0 (MHz) | Kvco (MHz/V) | k2 (MHz/V^2) | k3 (MHz/V^3) | Lag (ns) | Shares of the resized devices (MHz/V^2) | sigma(k2) | 3 sigma(k2) |
|---|---|---|---|---|---|---|---|---|
| today | 201.5 | 316.4 | -24.8 | -107.7 | 6.25 | XMVD 8.6, XMVC 9.3, XMGP 9.3, XMOP 9.2, XMPD 9.5 | 20.9 | 63 |
| A: XMVD 8/2, XMVC 7/2, XRPD l = 3.9 | 208.0 | 344.4 | -25.0 | -151.7 | 6.93 | XMVD 5.0, XMVC 5.4 | 18.2 | 54 |
| B: A with XMGP, XMOP 8/2 | 209.7 | 347.3 | -31.8 | -150.1 | 8.88 | XMGP 5.5, XMOP 5.4 | 14.7 | 44 |
| XMVD 8/4, XMVC 7/4, XRPD l = 6.5 | 208.7 | 347.2 | -26.1 | -143.3 | 8.96 | XMVD 2.3, XMVC 2.5 | 17.0 | 51 |
| XMGP, XMOP 8/2 alone | 202.9 | 318.3 | -31.2 | -105.3 | 8.18 | not run | | |
| XMPD, XMPB 12/1, XMS1-4 27/1 | 223.4 | 350.5 | -34.8 | -103.3 | 8.68 | not run | | |
| XMGP, XMOP 4/2 | 202.4 | 315.1 | -64.2 | -233.6 | 7.73 | not run | | |

- No sizing of these devices brings 3 sigma of k2 under 15 MHz/V^2. With the five top devices ideal, the rest still give 6.1 MHz/V^2 (3 sigma 18), and 2.9 of it comes from the reference and the ring, which no V-to-I size changes.
- Gate area costs lag at every node of the path. Four times the gate area on xp (XMGP, XMOP) adds 1.9 ns, on vpd (the summing mirror) 2.4 ns, and twice the length of the output mirror 0.7 ns. Option B with the summing mirror at four times its area as well would take the lag to about 11 ns and 3 sigma to about 38 MHz/V^2, if XMPD's share falls with its sigma (not run). The loop model has not been run with a longer lag.
- XMGP and XMOP at 4/2 lower xp by 0.10 V at ss_cold, which the follower XMFP loses from its drain, and the curve bends (k2 = -64 MHz/V^2). The summing mirror at L = 1 um runs 11 % faster and needs XMS re-centred.
- Option A is the cheapest step. XRPD was lengthened to hold the nominal k2, which raises Kvco by 9 % (XRD not re-centred) and makes k3 more negative at ss_cold.

vco_linearity on the same schematic copies (`signoff sim signoff/reaq.toml vco_linearity --corner tt,ss_cold,ff_hot --samples 0 --schematic -j 1`, the bench's own trim search), against the 1.0 % row:

| Option | Corner | Trim code | f0 (MHz) | Kvco (MHz/V) | Deviation (% of span) | k2 (MHz/V^2) | k3 (MHz/V^3) |
|---|---|---|---|---|---|---|---|
| today | tt | 3 | 200.58 | 349.81 | 0.690 | -53.1 | -91.5 |
| today | ss_cold | 7 | 201.47 | 313.00 | 0.791 | -33.2 | -175.0 |
| today | ff_hot | 0 | 199.89 | 359.35 | 1.141 | -82.8 | -230.0 |
| A | tt | 3 | 203.48 | 368.58 | 0.715 | -50.3 | -165.3 |
| A | ss_cold | 6 | 201.94 | 345.26 | 0.692 | -33.4 | -227.2 |
| A | ff_hot | 0 | 199.86 | 369.65 | 1.011 | -71.2 | -161.3 |
| B | tt | 3 | 204.40 | 370.35 | 0.800 | -60.0 | -166.9 |
| B | ss_cold | 6 | 203.65 | 348.03 | 0.714 | -40.1 | -215.0 |
| B | ff_hot | 0 | 200.13 | 372.23 | 1.380 | -81.4 | -325.5 |

The schematic copy with today's sizes already misses 1.0 % at ff_hot (the extracted record gives 0.95 %). Option A moves the deviation by +0.03 % at tt and improves it by 0.10 and 0.13 % at ss_cold and ff_hot. Option B loses 0.24 % at ff_hot.

Since area buys little, the lever is the balance itself. k2 moves by about 5 MHz/V^2 for each percent that an offset of XMVC or XMGP adds to Kvco, against 0.3 MHz/V^2 per percent when XRD changes Kvco, because the ring's bend is cancelled by a small drop rather than kept small. A V-to-I whose curve needs less predistortion, or fewer mirrors between the resistor current and the ring, would lower the slopes of the five top devices together. Neither has been tried.

What was run: model_budget at ss_cold with five samples (build/k2_ss of the worktree), the scratch curve decks above at ss_cold, code 7 (the extracted core, each sample's own deck, and the schematic copies), and vco_linearity at tt, ss_cold and ff_hot on the schematic copies of today, A and B. Not run: the attribution at tt or ff_hot, the shares of XMPD and of the other options' untested devices, any option drawn or extracted, XRD re-centred for option A, the trim ceiling, the supply bench, and the loop model with the longer lags.

### The model bench after the settled curve

The model bench now reads its curve on 60 ns plateaus from 38 ns and stops at +0.12 V. With the quieter integrator (Integrator noise, above), the three corners without mismatch give 59.80 dB at ss_cold, 60.25 dB at tt and 61.21 dB at ff_hot in their lowest case, the ring at 185 MHz with the tone at bin 101 (`make model-record` at 8da50a8, doc/runs/model.txt). At ss_cold with five samples the lowest is 57.46 dB, sample 2, against 54.73 dB before, and the samples give 57.46 to 61.14 dB (`make sndr-budget` at 40f9ec2). The plateaus add about half to the curve deck's time.

The transistors agree with the model on SNDR at the trimmed codes (doc/datasheet.md, Model with block parameters). H3 does not, by 3.56 dB at tt and 4.91 dB at ss_cold in opposite directions, so the bend over the loop's swing of about 0.05 V is not the cubic of the fit. A fit over a narrower range, or the curve itself in the model, is the next step.
