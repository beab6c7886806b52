# REAQ

REAQ is a second-order continuous-time delta-sigma ADC IP for SKY130 (sky130A, 1.8 V devices). It samples at 100 MHz and converts a 1.25 MHz band with a 2-bit code each clock. It is meant for a motor-drive chip that digitises shunt phase currents.

The quantizer is a four-stage differential ring VCO. Eight StrongARM flip-flops sample its eight phases each clock, and a 2-bit Gray counter extends the phase, so the phase carried from one sample to the next shapes the quantization error to first order. An active-RC integrator in front adds the second order, and a three-unit current-steering DAC, rotated by data-weighted averaging, closes the loop half a clock later.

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

## Results

The VCO's control now goes through a follower V-to-I whose rail current is limited by its sn tail, with a resistor in the source of the output mirror's diode that cancels most of the ring's concave curve (doc/notes.md, VCO linearity, attempt 3). On the extracted core it meets vco_linearity at 0.92 to 1.22 % of span at tt, ss_cold and ff_hot (`make vco-curves`, commit 6a6ebf3, doc/runs/vco_linearity.txt). The project's own ceiling row (code 7, upper rail, at most 370 MHz) is missed at 373.85 MHz at ff_hot (`make vco-trim`, doc/runs/vco_trim.txt), and model_sndr is still missed. The CI run of a clean clone of 5ef9af5, which added the DAC's complementary selects, the readout fixes and the model repairs, met every spec row but vco_linearity and model_sndr, and stopped with an error in model_agreement, where two ss_cold runs could not read the ring's lag from the untrimmed ring's lowest plateau (fixed in 70a33e6, not yet run through CI). A second VCO attempt, a regulated follower V-to-I, is recorded in `doc/notes.md` and `doc/runs/vco_attempt2.txt` and was not kept. Earlier CI runs of clean clones (`bash .ci/run` with an empty HOME, 8 cores, locked limits beside it, under `/usr/bin/time`), with the same figures in all three: commit 1072f2f, the last that changes a bench, exited 0 after 2079 s of wall time (1078 s for the spec rows, 942 s for the planted faults), with 9907 s of user CPU time and 82 s of system time; commit f491c90 exited 0 after 2255 s of wall time (about 75 s for set-up, build and tests, 1226 s for the spec rows, 954 s for the planted faults), with 11039 s of user CPU time and 91 s of system time; commit e9df8ba exited 0 after 1795 s (about 63 s, 934 s and 798 s), with 8588 s of user and 69 s of system CPU time. The later run needed 28 % more CPU time for the same simulations, so the machine's speed varies, and the 30-minute aim was met only in the run of e9df8ba. In the runs before the new V-to-I, `signoff run signoff/reaq.toml` ended in `SIGNOFF OPEN`: 17 of 19 rows met, vco_linearity and model_sndr missed and listed in `signoff/pending`; fault_cmfb_sense (ota_gain falls to 0.82 dB) and fault_dwa_pointer (1807 logic-bench failures) are caught, and fault_dac_unit is listed because model_sndr fails without it. `signoff run signoff/reaq_vco.toml` ends in `SIGNOFF PASS` (DRC, LVS, pex, vco_f0 and fault_ring_centroid on the drawn core alone). Every bench simulates the extracted VCO core (capacitance only) and every other block from its schematic. An earlier run, of 2d0192c, took 2021 s, and two of its fifteen model runs gave no value because the ring started late from its operating point (doc/notes.md, Ring decks from the operating point).

| row | limit | worst figure | where | view |
|---|---|---|---|---|
| dc_typical | at most 1 %FS | 0.104 %FS | tt, -0.3 V | transistors, extracted VCO |
| dc_corners | at most 3 %FS | 2.50 %FS | ss_cold, +0.3 V, sample 1 | transistors, extracted VCO |
| power | at most 3 mW | 1.155 mW | tt, +0.3 V | transistors, extracted VCO |
| vco_f0 | 185 to 215 MHz | 200.1 to 204.5 MHz | tt | extracted VCO |
| vco_linearity | at most 1.5 % of span | 1.217 % (`make vco-curves`, 6a6ebf3) | ff_hot | extracted VCO |
| ota_gain | at least 40 dB | 46.94 dB (`make loops`, cbbc920) | ff_hot | schematic |
| integrator_pm | at least 55 deg | 88.23 deg (`make loops`, cbbc920) | ss_cold | schematic |
| cmfb_pm | at least 55 deg | 77.95 deg (`make loops`, cbbc920) | ff_hot | schematic |
| vref_pm | at least 55 deg | 68.74 deg (`make loops`, cbbc920) | ff_hot | schematic |
| vref_startup | at most 300 ns | 177.7 ns (`make loops`, cbbc920) | ss_cold, 100 ns ramp | schematic |
| model_sndr | at least 60 dB | 57.46 dB (missed, pending; `make sndr-budget` at 40f9ec2) | ss_cold, sample 2, ring at 185 MHz | model from block runs, extracted VCO |
| dac_toggle_error (own row) | at most 0.00015 code | 0.000032 code | tt and ss_cold | schematic (`doc/runs/dac_toggle.txt`) |
| model_agreement | at most 1 %FS | 0.521 %FS (`make model-agreement` at cbbc920, `doc/runs/model_agreement.txt`) | tt, +0.3 V | model and transistors |
| logic_bench, logic_reset | 0 | 0 and 0 | no corner | RTL |
| flow_violations | 0 | 0 | sky130hd | routed logic |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.096 ns and 0.211 ns | slow and fast Liberty | routed logic |
| count_slips | 0 | 0 | every corner, sample and input | transistors, extracted VCO |
| release_settling | at most 32 cycles | 16 cycles | ss_cold, -0.3 V, sample 3 | transistors, extracted VCO |

The datasheet (`doc/datasheet.md`) gives every row with its run and view.

![VCO core layout](doc/reaq_vco_layout.png)

The drawn core (`make layout`, `make layout-png`) is 58 by 57 um, with about 15.2 fF of wiring on each ring node.

### Records outside CI

- Crossings (`make crossings`, extracted VCO core and schematic blocks, commit cbbc920): every bench with a row at six crossings of the supply, temperature and passive ranges, 81 rows met and 3 missed. vco_linearity is missed at ff_hot_1v62 (1.94 %), ff_hot_1v62_rc_low (1.82 %) and ring_slow (1.99 %), and met at ff_hot_rc_high with 1.50 %. ota_gain is at least 41.53 dB (ff_hot_1v62_rc_low), the DC error within 0.10 to 0.625 %FS with no count slip, release settling at most 14 cycles and the ceiling at most 361.57 MHz. Record in `doc/runs/crossings.txt`.
- Overload (`make overload`, extracted, commit 1cc0184): back within 0.1 code in 20 to 23 cycles, ring at most 309 MHz. Record in `doc/runs/overload.txt`.
- Reset release (`make reset-release`, extracted, commit 0d475f4): three of four cases met; ss_cold with the release 100 ns after the ramp missed. Record in `doc/runs/reset_release.txt`.
- Phase steps, DAC toggle error and model sensitivity (schematic and model): `doc/runs/`. The DAC charge per toggle, at first 0.0041 code at ss_cold, was the largest loss of SNDR. Equal select paths inside the unit cut it to 0.00054 code at worst, and complementary selects from two registers of the logic to 0.000032 code (`doc/runs/dac_toggle.txt`, row dac_toggle_error, `doc/notes.md`).
- Spectrum (`make spectrum`, extracted VCO core, tt, commit e4914f4): 58.7 dB SNDR at -3 dBFS over 2048 cycles, with one count slip in the record, against 69.1 dB from the ideal-parameter model. Record in `doc/runs/spectrum.txt`; the slip is not explained yet.
- Power by block (`make power`, extracted, tt, vin = +0.3 V, commit 3fdef35): VCO 0.50 mW, OTA 0.45 mW, reference 0.12 mW, sampler 0.08 mW, DAC 0.003 mW, 1.16 mW in all; the logic's power is not simulated. Record in `doc/runs/power.txt`.
- VCO curves (`make vco-curves`, extracted, commit 6a6ebf3): frequency against control at tt, ss_cold and ff_hot after trim, 0.92 to 1.22 % of span from the best-fit line of the curve, cubic term -120 to -147 MHz/V^3. Record in `doc/runs/vco_linearity.txt`.
- VCO trim (`make vco-trim`, extracted, commit e4c88d4): trimmed f0 197.0 to 204.3 MHz, ceiling 267.5 to 373.85 MHz, floor (code 0, lower rail) 33.1 to 72.4 MHz, ring power 0.55 mW at tt. Record in `doc/runs/vco_trim.txt`.
- Integrator and reference benches (`make loops`, schematic, commit cbbc920): ota_gain 46.94 to 47.93 dB, integrator_pm 88.23 to 88.98 deg, cmfb_pm 77.95 to 96.72 deg, vref_pm 68.74 to 73.99 deg and vref_startup at most 177.7 ns at tt, ss_cold and ff_hot. ota_gain biases the OTA from reaq_vref as the modulator does. Record in `doc/runs/loops.txt`.
- Plots (`make plots`): the DC transfer and the VCO curves, drawn from their records into `doc/`. The datasheet is `doc/datasheet.md`.
- Model with block parameters (`make model-record` at 8da50a8, extracted VCO core, corners without mismatch, the curve read after the V-to-I settles): 61.73 to 63.99 dB SNDR at the trimmed f0 and 59.80 to 64.69 dB with the ring at 185 or 215 MHz, pole radius 0.655 to 0.784, no clipped cycle. Noise estimate from .noise 101.1 to 103.6 uV rms in band. Record in `doc/runs/model.txt`.
- Spectra at the trimmed codes (`make spectrum-trimmed` and `make spectrum-ss-cold` at f0bcc67, extracted VCO core, -3 dBFS at 341.8 kHz, 2048 cycles, no device noise): 67.06 dB SNDR at tt with code 4 and 66.83 dB at ss_cold with code 7. The model without noise from four start phases spans 66.72 to 69.53 and 65.10 to 66.75 dB, and H3 lies 3.56 and 4.91 dB outside its span (`make model-compare-trimmed` at 80d0657, `doc/runs/model_vs_spectrum_tt_code4.txt`, `doc/runs/model_vs_spectrum_ss_cold_code7.txt`).
- Model against transistors: mean codes within 0.521 %FS, one count of 128, at every corner and ±0.3 V (`make model-agreement` at cbbc920, `doc/runs/model_agreement.txt`), and the tt spectrum of e4914f4 within 0.1 dB of SNDR and 1.5 dB of H2, with band noise and H3 more than 3 dB apart for the reasons in `doc/notes.md` (`make model-compare`, `doc/runs/model_vs_spectrum.txt`).
- Spectrum at the 215 MHz edge (`make spectrum-code5` and `make model-compare-code5`, extracted VCO core, tt, trim code 5, commit 5cbd781): 59.55 dB SNDR on the transistors against 59.90 dB from the model with its ring moved to 214.7 MHz, H2 within 0.45 dB and H3 within 2.74 dB; the band noise from 0.6 to 1.25 MHz is 5.6 dB higher on the transistors, for a cause not found (`doc/notes.md`, Spectrum at the 215 MHz edge). Records in `doc/runs/spectrum_code5.txt` and `doc/runs/model_vs_spectrum_code5.txt`.
- Model plots (`make model-plots`): spectrum of the worst case, SNDR against level (62.3 dB peak at tt) and against clock jitter (within 1 dB up to 20 ps rms). Record in `doc/runs/model_sweeps.txt`.
- DC transfer (`make dc-transfer`, extracted, tt, commit e4914f4): within 0.83% of full scale from -0.45 V to +0.45 V. Supply sensitivity (`make supply`): the VCO moves 6.7 to 13.0 MHz/V (extracted), and the integrator rejects the supply by 18.6 dB at 1.25 MHz in its worst mismatch sample (schematic). Records in `doc/runs/`.

## Set-up and use

Two commands do all the work on a fresh clone. Both first run `scripts/setup.sh`, which installs any missing tool below from Debian's packages and the Python packages from PyPI (root is needed for the former):

- `make` builds the logic for ngspice and the VCO core's GDS from source and converts at the typical corner (vin = -0.3 V and +0.3 V), printing the mean codes, the supply power and the count slips.
- `make test` runs the Python tests, the logic testbench and then `signoff run` on `signoff/reaq_vco.toml` (the drawn core alone) and on `signoff/reaq.toml` (the whole design) side by side.

`.ci/run` calls `make test` and prints `signoff/pending`.

The logic has two more Icarus testbenches, which sign-off runs as the bench `logic` and `make logic` runs alone. `tb/reaq_logic_tb.sv` drives the counter, quantizer and top from a behavioural ring and checks every cycle against a model of the phase, the code and DWA. `tb/reaq_reset_tb.sv` counts output bits that are x or z from the first falling clock edge on, with rst_n held low from power-up for at least two rising clock edges while the ring runs.

The loop model (`model/`) takes its parameters from block runs that the bench `model` (`benches/model_bench.py`) makes at each corner and mismatch sample on the same netlists as every other bench: the extracted ring's trim code, its frequency against control (fitted to gain, quadratic and cubic terms) and its lag after a control step (`vco_lag_ns`), the three DAC unit currents and their charge error a toggle, the integrator's response from DAC current to output up to 100 MHz (fitted to R_z - 1/gm, C_f, the leak of finite gain and a two-pole lag, from which the OTA's DC gain and unity-gain frequency are printed), the delay from the sampling edge to the DAC step, and the input-referred noise of .noise over the band (`noise_estimate_uvrms`). The trim code is found by bisection from the default code, one short ring run a code, and the nearer of the two codes around 200 MHz is kept, the lower on a tie, as a scan of all eight would pick. The model then runs tones at bins 67 and 101 of 16,384 samples (409 and 617 kHz) at the trimmed f0 and with the ring at 185 and 215 MHz, each with four fixed noise seeds (printed as `noise_seed_a` to `noise_seed_d`), and prints the lowest SNDR of each case and of all. The bench `model_agreement` runs modulator_dc on the transistors and then the model, without noise, with the same block parameters at the default trim code. The model's reset, its release half a period after the last reset edge, the one idle code that the logic's run synchronizer adds and the 128-cycle window are all placed from the transistor run's first clock edge and the readout's own constants, and the mean codes are compared. The phase-step widths are taken as ideal in the model and recorded by `make phase-steps` instead. One model run at tt took 152 s of user CPU time with the bisection (four trim codes) against 190 s with the scan of all eight codes, both measured on this machine under load from other runs; the bench prints the CPU seconds of its parts (`cpu_ring_s` for the trim search and curve together, `cpu_dac_s`, `cpu_delay_s`, `cpu_integrator_s`, `cpu_model_s`). A 50 ps time step instead of 20 ps halves the curve's time, but in a trial deck (tt sample 1) it shifted the plateau frequencies by up to 3.7e-4, more at the fast end, which bends the fitted curve, so it was not taken.

| record | command | view |
|---|---|---|
| model at three corners without mismatch, `doc/runs/model.txt` and the parameters beside it | `make model-record` | model from block runs on the extracted VCO core |
| model against modulator_dc at tt, `doc/runs/model_agreement.txt` | `make model-agreement` | model and transistors |
| model against the transistor spectrum, `doc/runs/model_vs_spectrum.txt` | `make model-compare` after `make spectrum` | model and transistors |
| spectrum, SNDR against level and against clock jitter, `doc/model_*.png` and `doc/runs/model_sweeps.txt` | `make model-plots` | model |

`make flow` places and routes the logic with the stock OpenROAD flow on sky130hd (`flow/run.sh` with `flow/config.mk` and `flow/reaq_logic.sdc`) in `build/flow/run`, and sign-off runs the same script as the bench `flow`. The SDC times clk at 100 MHz, with the falling-edge registers on half-period paths, and cclk0 and cclk4 at 400 MHz, half a ring period apart, all with a 5% derate. The flow repairs the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners together. `benches/flow_readout.py` then reads the route log and times the routed database with its extracted parasitics in OpenSTA, one corner at a time, and prints these figures:

| figure | meaning |
|---|---|
| `violations` | routing violations left after detailed routing plus nets with antenna violations (`route_violations`, `antenna_nets`) |
| `setup_slack_ns`, `hold_slack_ns` | worst slack of both corners, also printed for each |
| `coarse_skew_ns` | worst skew of the count A or B at the sampling register against that register's clock, each measured from its own clock port, also printed for each corner |

The bench fails when the coarse skew exceeds 0.64 ns, a quarter of the ring period at 387 MHz, because the decoder then reads a count that can be switching. On the extracted layout of the routed logic (`make flow` at commit 6764406) there are no violations, the setup slack is 0.096 ns (slow), the hold slack is 0.211 ns (fast) and the coarse skew is 0.376 ns (slow) and 0.079 ns (fast). That run took 5.0 minutes of wall time and 8.5 minutes of CPU time with four cores.

The project needs these tools:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is listed in `signoff/pending` |
| ngspice (with XSPICE d_cosim and `vlnggen`) | every bench |
| Verilator | the logic inside ngspice |
| Icarus Verilog | the logic testbench |
| Python 3 with numpy, scipy and pytest | the loop model, the readouts and fitting scripts, and the tests |
| matplotlib 3 | `make plots` only; `scripts/setup.sh` does not install it |
| KLayout's Python module (`$PYTHON_EXE`, default `/opt/eda/bin/python3`) | the layout script of the VCO core |
| Magic, Netgen and KLayout | DRC, LVS and extraction, run by `signoff` |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys | the flow of the logic (`make flow`, bench `flow`) |
| sky130A under `$PDK_ROOT` | device models |

## Repository

| folder | contents |
|---|---|
| `design/` | one SPICE subcircuit a file |
| `rtl/`, `tb/` | the quantizer logic, its d_cosim build and its testbenches |
| `benches/` | ngspice decks and their measurement scripts |
| `layout/` | the klayout.db script of the VCO core and its picture script |
| `flow/` | the OpenROAD configuration, SDC and hooks of the logic and the script that runs them |
| `model/` | the loop model, FFT and SNDR |
| `signoff/` | `reaq.toml`, `reaq_vco.toml`, the locked limits and `pending` |
| `tests/` | pytest; `tests/faults/` holds the planted faults |
| `doc/` | datasheet, design review table, design notes, recorded runs, plots and their scripts |

Other make targets record runs that are too long for CI, failures included: `make crossings`, `make overload`, `make reset-release`, `make spectrum`, `make phase-steps`, `make dac-toggle`, `make sensitivity`, `make power`, `make vco-curves`, `make loops`, `make model-record`, `make model-agreement`, `make model-compare` and `make model-plots`. Their records are in `doc/runs/` and are summarised under Results, each with the commit and the view it ran on.

## Reference

The VCO quantizer follows A. Iwata, N. Sakimura, M. Nagata and T. Morie, "The Architecture of Delta Sigma Analog-to-Digital Converters Using a Voltage-Controlled Oscillator as a Multibit Quantizer", IEEE Transactions on Circuits and Systems II, 1999 (Section II, equations (4) and (5)).
