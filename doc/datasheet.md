# REAQ datasheet

REAQ is a second-order continuous-time delta-sigma ADC IP for SKY130 (sky130A, 1.8 V devices). It samples at 100 MHz and converts a 1.25 MHz band (OSR 40) into a 2-bit code each clock, for a motor-drive chip that digitises shunt phase currents.

The quantizer is a four-stage differential ring VCO whose eight phases are sampled each clock by StrongARM flip-flops and extended by a 2-bit Gray counter. The phase carried from one sample to the next shapes the quantization error to first order, and an active-RC integrator in front adds the second order. A three-unit current-steering DAC, rotated by data-weighted averaging, feeds the integrator's virtual ground half a clock after the sample. The counter, decoder and DWA are SystemVerilog and run inside ngspice through d_cosim.

```
            +-- R_in --+-----------------+              trim[2:0]
 vinp/vinn -+          | C_f + R_z, reset |                 |
            |    vgp/vgn  +-----------+ voutp/voutn +--------+---+ ph0..7 +-------------+ d0..7 +-------------+
            +-------------+ reaq_ota  +------------>+  reaq_vco  +------->+ reaq_sampler+------>+ reaq_logic  +--> q[1:0]
                  ^       | + CMFB    |             | ring, trim +-cclk0->+ 8 SAFF      | clko  | Gray count, |
                  |       +-----------+             +------------+-cclk4------------------------>+ decode, DWA |
                  |                                                  clk -->+             +------>+             |
                  |  ioutp/ioutn  +----------+  sel[2:0] and selb[2:0] on the falling edge     +------+------+
                  +---------------+ reaq_dac +<--------------------------------------------------------+
                                  +----------+
 reaq_vref: vref (0.5 V) -> I_ref = vref / 3 R_in, vocm = 1.0 V, bias currents of the OTA, VCO and DAC
```

## Pins

The IP's top is the subcircuit `reaq_modulator` (design/reaq_modulator.spice).

| pin | direction | domain | description |
|---|---|---|---|
| vdd | supply | | 1.62 to 1.98 V, feeds every block |
| vss | ground | | the only ground, also the substrate |
| vinp, vinn | input | analog | differential input, 0.9 V common mode, each into a 25 kohm R_in to a virtual ground at about 0.65 V |
| vref | input | analog | 0.5 V reference, a MOSFET gate of the reference amplifier |
| clk | input | digital (vdd) | 100 MHz sampling clock. The ring is sampled on the rising edge, and q and the DAC selects are registered on the falling edge |
| rst_n | input | digital (vdd) | reset, active low, asserted asynchronously. While it is low the integrator outputs and virtual grounds are shorted and the DAC alternates between codes 1 and 2 |
| trim0, trim1, trim2 | input | static digital (vdd) | VCO trim code with trim0 as the LSB (about 5% of f0 a step). Code 3 (trim0 = trim1 = 1, trim2 = 0) is the default |
| q0, q1 | output | digital (vdd) | code q = 2 q1 + q0, 0 to 3, valid after the falling clock edge |

The mean code of an ideal converter is 1.5 + 3 vin, where vin is the differential input in volts, so full scale (±0.5 V) spans 1.5 codes either side of mid-scale. Errors are given in %FS as 100 |mean - ideal| / 1.5.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 105 | C |
| clock frequency | | 100 | | MHz |
| reference vref | | 0.5 | | V |
| input common mode | | 0.9 | | V |
| input source impedance, each side | | 50 | | ohm |
| full-scale differential input | -0.5 | | +0.5 | V |

Every bench drives the clock, reference, inputs, reset and trim through 50 ohm with 100 ps clock edges. The source impedance adds to R_in, which gives a gain error of 0.2%. rst_n must be held low until the reference has settled, which takes at most 300 ns after the supply reaches 99% (row vref_startup). The benches ramp the supply in 100 ns and release rst_n 400 ns after the ramp starts. The logic pins of the analog blocks are loaded with 3 fF each, one standard-cell input.

The design is signed off at three corners:

| corner | process | vdd (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot | ff | 1.98 | 105 | low |

## Results

Every row of signoff/reaq.limits.toml and signoff/reaq_vco.limits.toml is listed, followed by the two stretch rows that signoff/reaq.toml adds. The view column says what was simulated. "Extracted VCO" means the drawn VCO core extracted with capacitance only, inside the schematic of every other block. The figures are those of the CI run of a clean clone of commit e9df8ba, which the CI run of f491c90 repeated figure for figure, and which ended in `SIGNOFF OPEN` for the whole design and `SIGNOFF PASS` for the drawn core alone, unless the run column says otherwise.

| row | limit | worst figure | where | view | run | status |
|---|---|---|---|---|---|---|
| dc_typical | at most 1.0 %FS | 0.104 %FS | tt, vin = -0.3 V | extracted VCO | CI run of e9df8ba | met |
| dc_corners | at most 3.0 %FS | 2.50 %FS | ss_cold, vin = +0.3 V, sample 1 (tt, ss_cold, ff_hot, vin = ±0.3 V, 3 mismatch samples) | extracted VCO | CI run of e9df8ba | met |
| power | at most 3.0 mW | 1.155 mW | tt, vin = +0.3 V | extracted VCO | CI run of e9df8ba | met |
| power_stretch | at most 2.0 mW | 1.155 mW | tt, vin = +0.3 V | extracted VCO | as power | met (stretch) |
| vco_f0 | 185 to 215 MHz | 200.1 to 204.5 MHz | tt, ss_cold, ff_hot | extracted VCO | CI run of e9df8ba | met |
| vco_f0 (drawn core alone, signoff/reaq_vco.toml) | 185 to 215 MHz | met | tt, ss_cold, ff_hot | extracted VCO | CI run of e9df8ba | met |
| vco_linearity | at most 1.5 % of span | 1.217 % | ff_hot (0.92 % at ss_cold, 1.01 % at tt) | extracted VCO | `make vco-curves` at 6a6ebf3 | met |
| vco_ceiling (the project's own row) | at most 370 MHz | 373.85 MHz | ff_hot, code 7, upper rail | extracted VCO | `make vco-trim` at e4c88d4 | missed, pending |
| ota_gain | at least 40 dB | 46.94 dB | ff_hot | schematic, biased from reaq_vref | `make loops` at cbbc920 (doc/runs/loops.txt) | met |
| integrator_pm | at least 55 deg | 88.23 deg | ss_cold | schematic | `make loops` at cbbc920 | met |
| cmfb_pm | at least 55 deg | 77.95 deg | ff_hot | schematic | `make loops` at cbbc920 | met |
| vref_pm | at least 55 deg | 68.74 deg | ff_hot | schematic | `make loops` at cbbc920 | met |
| vref_startup | at most 300 ns | 177.7 ns | ss_cold, 100 ns ramp | schematic | `make loops` at cbbc920 | met |
| model_sndr | at least 60 dB | 57.46 dB | ss_cold sample 2, ring at 185 MHz, bin 101 (5 mismatch samples at ss_cold) | model from block runs | `make sndr-budget` at 40f9ec2: 57.46 to 61.14 dB over the five samples; the three corners without mismatch give 59.80 to 61.21 dB at their lowest case (`make model-record` at 8da50a8) | missed, pending |
| model_sndr_stretch | at least 66 dB | 57.46 dB | as model_sndr | model from block runs | as model_sndr | missed (stretch) |
| model_agreement | at most 1.0 %FS | 0.521 %FS | tt, vin = +0.3 V | model and transistors with the extracted VCO | `make model-agreement` at cbbc920 (doc/runs/model_agreement.txt); 0 %FS in the other five cases | met |
| logic_bench | 0 failures | 0 | no corner | RTL | CI run of e9df8ba | met |
| logic_reset | 0 unknown outputs | 0 | no corner | RTL | CI run of e9df8ba | met |
| flow_violations | 0 | 0 | sky130hd flow | routed logic | CI run of e9df8ba | met |
| flow_setup_slack | at least 0 ns | 0.096 ns | slow Liberty corner, 5% derate | routed logic | CI run of e9df8ba | met |
| flow_hold_slack | at least 0 ns | 0.211 ns | fast Liberty corner, 5% derate | routed logic | CI run of e9df8ba | met |
| count_slips | 0 | 0 | tt, ss_cold, ff_hot, vin = ±0.3 V, 3 mismatch samples | extracted VCO | CI run of e9df8ba | met |
| release_settling | at most 32 cycles | 16 cycles | ss_cold, vin = -0.3 V, sample 3 | extracted VCO | CI run of e9df8ba | met |

At six crossings of the specification's ranges (`make crossings`, extracted VCO, commit cbbc920, doc/runs/crossings.txt) the DC error stays within 0.10 to 0.625 %FS with no count slip, release settling takes at most 14 cycles, ota_gain is at least 41.53 dB (ff, 1.62 V, 105 C, passives low), integrator_pm at least 88.06 deg, cmfb_pm 77.75 deg and vref_pm 69.53 deg. vco_linearity is missed at three crossings, 1.94 % at ff, 1.62 V, 105 C, 1.82 % there with low passives and 1.99 % at ss, 1.98 V, 105 C with high passives, and met at 1.50 % at ff, 1.98 V, 105 C with high passives. These misses are listed in signoff/pending.

### DC transfer

![DC transfer at tt](dc_transfer.png)

Mean code of 128 cycles, taken after 32 settling cycles, against the differential input, and its signed error in %FS. Transistors with the extracted VCO core and every other block as schematic, tt, no mismatch, untrimmed at the default code (`make dc-transfer`, commit e4914f4, doc/runs/dc_transfer.txt, drawn by `make plots`). The error stays within 0.83 %FS from -0.45 V to +0.45 V.

### VCO frequency against control

![VCO frequency against differential control](vco_curves.png)

Ring frequency on 36 ns plateaus of the differential control, read from 14 ns after each step, after each corner's own trim search, at tt, ss_cold and ff_hot. Extracted VCO core with the reference and DAC as schematic, no mismatch (`make vco-curves`, commit 6a6ebf3, doc/runs/vco_linearity.txt, drawn by `make plots`). The band marks the frequencies of codes 0 to 3. The trim search picks code 4 at tt (204.2 MHz), 7 at ss_cold (196.9 MHz) and 0 at ff_hot (199.7 MHz). The curve bends where the sn shunt of the V-to-I runs out of current, beyond the range of the row at every corner.

The deviation is read against the least-squares line of the curve that joins the plateau points, taken over the control that moves the ring from f0 - 50 MHz to f0 + 50 MHz, and is given in % of that 100 MHz span. k2 and k3 are a cubic fitted to the points over the same range.

| corner | trim code | f0 (MHz) | fitted gain (MHz/V) | control for ±50 MHz (V) | deviation (% of span) | k2 (MHz/V^2) | k3 (MHz/V^3) |
|---|---|---|---|---|---|---|---|
| tt | 4 | 204.2 | 335 | -0.146 to +0.153 | 1.01 | -53.4 | -119.7 |
| ss_cold | 7 | 196.9 | 291 | -0.170 to +0.176 | 0.92 | -26.9 | -146.9 |
| ff_hot | 0 | 199.7 | 365 | -0.133 to +0.142 | 1.22 | -83.3 | -123.1 |

The trim search, counter ceiling (code 7, control at the upper rail) and floor (code 0, lower rail) at the same corners are in doc/runs/vco_trim.txt (`make vco-trim`, commit e4c88d4):

| corner | trim code | f0 (MHz) | ceiling (MHz) | floor (MHz) | ring power (mW) |
|---|---|---|---|---|---|
| tt | 4 | 204.31 | 320.78 | 48.06 | 0.554 |
| ss_cold | 7 | 197.04 | 267.51 | 33.15 | 0.336 |
| ff_hot | 0 | 199.81 | 373.85 | 72.41 | 0.985 |

The ceiling at ff_hot misses the project's own 370 MHz row and stays under the counter's 387 MHz.

### Layout of the VCO core

![VCO core layout](reaq_vco_layout.png)

The drawn core (`make layout`, `make layout-png`) is 58 by 57 um, with about 15.2 fF of wiring on each ring node. It is the only block drawn so far.

### Model with block parameters

The model takes its parameters from block runs at each corner and sample: the extracted ring's curve at the trimmed code, the DAC unit currents and charge error a toggle, the integrator's .ac response, the delay from the clock edge to the DAC step and the .noise of the integrator, DAC and reference. Figures at the three corners without mismatch (`make model-record`, commit 8da50a8, doc/runs/model.txt). The curve is read from -0.18 to +0.12 V, the control the loop can reach, on plateaus of 60 ns read from 38 ns, after the V-to-I has settled. The pole radius is that of the loop with the measured Kvco, C_f and R_z and half a period of delay:

| corner | trim code | f0 (MHz) | Kvco (MHz/V) | ring lag (ns) | R_z - 1/gm (ohm) | C_f (pF) | loop delay (periods) | pole radius | noise in band (uV rms) | SNDR at f0 (dB) | SNDR at 185 and 215 MHz (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 204.2 | 338 | 7.2 | -76 | 9.77 | 0.620 | 0.655 | 102.1 | 62.17 to 63.99 | 60.25 to 64.69 |
| ss_cold | 7 | 196.9 | 294 | 6.0 | +430 | 10.85 | 0.654 | 0.666 | 103.6 | 62.30 to 62.54 | 59.80 to 63.27 |
| ff_hot | 0 | 199.7 | 368 | 8.2 | -322 | 8.83 | 0.620 | 0.784 | 101.1 | 61.73 to 63.80 | 61.21 to 63.93 |

No case clips a cycle. The noise is an estimate from .noise, and the ring's phase noise is not in it. The lowest case at every corner is the ring left at 185 MHz with the tone at bin 101. The spectrum of an earlier worst case:

![Model spectrum at -3 dBFS](model_spectrum.png)

Model, ss_cold without mismatch, ring at 215 MHz, tone at bin 101 of 16,384 (617 kHz), Blackman-Harris window, with the block parameters of an earlier design (`make model-plots`, doc/runs/model_sweeps.txt, not rerun). SNDR 51.0 dB.

![SNDR against input level](model_sndr_level.png)

Model, tt without mismatch, trimmed f0, tone at bin 67 (409 kHz). SNDR peaks at 62.3 dB at -1 dBFS, and the .noise estimate sets the floor at low levels (about 69 dB of dynamic range).

![SNDR against clock jitter](model_sndr_jitter.png)

Model, tt, -3 dBFS, with white jitter on every DAC edge. Up to 20 ps rms the SNDR stays within the model's 1 dB spread, at 50 ps it falls by 2 dB and at 100 ps by 7 dB. The clock must therefore carry less than 20 ps rms of jitter.

The model and the transistors agree on the mean code within 0.521 %FS, one count of 128, at every corner and ±0.3 V, and give the same mean in five of the six cases (`make model-agreement`, commit cbbc920, doc/runs/model_agreement.txt). The whole modulator was run on the transistors at the trimmed codes of tt (code 4) and ss_cold (code 7), -3 dBFS at 341.8 kHz, 2048 cycles (`make spectrum-trimmed` and `make spectrum-ss-cold` at commit f0bcc67, doc/runs/spectrum_tt_code4.txt and doc/runs/spectrum_ss_cold_code7.txt). The model with each corner's block parameters, without noise as the transistors have none, was run on the same tone and record from four ring start phases (`make model-compare-trimmed` at 80d0657 with the parameters of `make model-record` at 8da50a8, doc/runs/model_vs_spectrum_tt_code4.txt and doc/runs/model_vs_spectrum_ss_cold_code7.txt):

| corner | SNDR transistors (dB) | SNDR model (dB) | H2 transistors (dBc) | H2 model (dBc) | H3 transistors (dBc) | H3 model (dBc) |
|---|---|---|---|---|---|---|
| tt, code 4 | 67.06 | 66.72 to 69.53 | -71.79 | -73.05 to -70.86 | -70.90 | -78.26 to -74.47 |
| ss_cold, code 7 | 66.83 | 65.10 to 66.75 | -70.02 | -76.95 to -71.36 | -76.49 | -71.58 to -67.90 |

SNDR and H2 agree. H3 lies 3.56 dB outside the model's span at tt and 4.91 dB at ss_cold, in opposite directions, so the cubic fitted over -0.18 to +0.12 V does not describe the bend over the 0.05 V that the loop swings. The older comparison of e4914f4 is in doc/runs/model_vs_spectrum.txt. At the 215 MHz edge (tt, trim code 5, extracted VCO core, `make spectrum-code5` at commit 5cbd781) the transistors give 59.55 dB SNDR at -3 dBFS over 2048 cycles and the model with its ring moved there 59.90 dB (doc/runs/model_vs_spectrum_code5.txt), so the loss at the edges that sets model_sndr is seen on the transistors too; their band noise from 0.6 to 1.25 MHz is 5.6 dB above the model's, for a cause not found.

### SNDR budget

The worst case of model_sndr at ss_cold is rebuilt from the ideal loop with one mechanism added a step (`make sndr-budget` at commit 40f9ec2, model with block parameters and the extracted VCO core, five mismatch samples, doc/runs/sndr_budget.txt). It is sample 2, trimmed to 203.6 MHz with code 6, with the ring moved to 185 MHz and the tone at bin 101, the lowest of four noise seeds.

| step | added to the step before | SNDR (dB) | change (dB) |
|---|---|---|---|
| 1 | quantization alone, R_z as placed (300 ohm) | 66.16 | |
| 2 | thermal noise estimate | 61.72 | -4.44 |
| 3 | VCO curve (k2, k3) | 58.01 | -3.71 |
| 4 | DAC unit mismatch | 58.41 | +0.40 |
| 5 | DAC toggle error | 57.83 | -0.58 |
| 6 | loop delay, OTA leak and lag, ring lag, fitted R_z - 1/gm | 57.46 | -0.37 |

The thermal noise and the VCO curve are the two large terms. Sample 2 is one whose mirrors between the V-to-I and the ring bend the curve most (doc/notes.md, VCO curvature spread under mismatch). The ring's trimmed f0 spreads from 183.5 to 203.6 MHz over the five samples, so three of them stay below 190 MHz with code 7.

## Power by block

The power_blocks bench runs the whole modulator from a zero state as modulator_dc does, with a 0 V source in series with the supply pin of each block inside a bench copy of `reaq_modulator`. Currents are averaged over the 128 cycles after 32 settling cycles, at tt, vin = +0.3 V, with the extracted VCO core and every other block as schematic (`make power`, commit 3fdef35, doc/runs/power.txt, 6.1 CPU minutes). The readout fails unless the blocks add up to the supply current within 1% and the mean code is that of a converting modulator.

| block | power (uW) | share | estimate in the architecture (uW) |
|---|---|---|---|
| reaq_vco | 500.6 | 43% | 350 |
| reaq_ota, with the integrator's reset driver | 445.8 | 39% | 500 |
| reaq_vref | 122.3 | 11% | 100 |
| reaq_sampler | 84.2 | 7% | 200 |
| reaq_dac | 3.0 | 0.3% | 50 |
| logic | not measured | | |
| total from vdd | 1155.8 | | 1200 |

- The reference's figure includes the bias currents that its PMOS outputs (ibota, ibvco, ibdac) deliver to the other blocks.
- The DAC units sink their current from the virtual grounds, so it is supplied by the input sources through R_in (19.2 uW) and does not appear on vdd. The DAC's own figure is its select drivers and cascode bias.
- The logic runs as RTL through d_cosim, and its outputs are ideal XSPICE bridges, so its power, including the charge of the select lines, is not simulated at transistor level. The flow does not report it yet.
- The clock source delivers 0.19 uW into the sampler's clock input.

## Supply sensitivity

The VCO at zero control and the default trim code (code 3) moves with a ±25 mV supply step, with the reference on the same supply as on the chip (`make supply` on commit e4914f4 with the supply benches not yet committed, extracted VCO core, reference and DAC as schematic, doc/runs/supply.txt).

| corner | f0 at code 3 (MHz) | sensitivity (MHz/V) |
|---|---|---|
| tt | 194.3 | 6.7 |
| ss_cold | 163.3 | 12.7 |
| ff_hot | 234.1 | 13.0 |

The integrator's rejection of the supply is referred to its input, the differential output from the supply divided by that from the differential input, with three mismatch samples at each corner (the same run, reaq_ota and the integrator as schematic, doc/runs/supply.txt). Worst sample in dB:

| corner | 1 kHz | 100 kHz | 1.25 MHz | supply to output common mode at 1.25 MHz |
|---|---|---|---|---|
| tt | 30.9 | 30.8 | 24.3 | -24.2 |
| ss_cold | 26.3 | 26.2 | 18.6 | -15.6 |
| ff_hot | 38.3 | 38.3 | 33.1 | -28.6 |

Without mismatch the rejection is above 180 dB, so it is set by mismatch alone. A supply with motor-drive ripple must be filtered ahead of the IP's vdd.

## Not covered

The following has not been simulated or checked:

- Noise in transient. ngspice devices are silent there, so the transistor runs have no noise, and the model's noise is an estimate from .noise without the ring's phase noise.
- SNDR on transistors at ss_cold, at ff_hot and with mismatch. The only transistor spectrum is one 2048-cycle run at tt (doc/runs/spectrum.txt), and its single count slip is not explained yet.
- Power at ss_cold and ff_hot, at other inputs than +0.3 V, and the logic's power.
- Layout of every block but the VCO core. The OTA, integrator passives, reference, sampler, DAC, logic and the top level are not drawn, so there is no DRC or LVS of the whole IP and no extraction beyond the core's capacitance (resistance is not extracted).
- Mismatch beyond three samples for the DC rows and the integrator's supply rejection. vco_linearity and vco_f0 run without mismatch; with mismatch the model bench's trim scan left the ring at 183.5, 186.7 and 189.1 MHz with code 7 in three of five ss_cold samples (`make sndr-budget` at 40f9ec2), so the trim range does not cover every corner with mismatch (doc/design_review.rst, case 25).
- Supply rejection of the whole modulator. The VCO and the integrator were simulated separately.
- Input common mode other than 0.9 V, source impedance other than 50 ohm, clock frequencies other than 100 MHz, clock jitter and duty cycle on transistors.
- Trim codes other than the default in the modulator benches. Only the VCO benches search the trim code.
- Overload recovery beyond tt and the fast ring extreme, and reset release beyond tt and ss_cold (doc/runs/overload.txt, doc/runs/reset_release.txt). Release 100 ns after the supply ramp at ss_cold misses its check.
- Electrostatic discharge, pads, substrate coupling from the motor drive and ageing.
