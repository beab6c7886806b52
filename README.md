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
                  |  ioutp/ioutn  +----------+  sel[2:0], registered on the falling edge       +------+------+
                  +---------------+ reaq_dac +<--------------------------------------------------------+
                                  +----------+
 reaq_vref: vref (0.5 V) -> I_ref = vref / 3 R_in, vocm = 1.0 V, bias currents of the OTA, VCO and DAC
```

## Results

Figures from `signoff run signoff/reaq.toml` in the CI run of a clean clone of commit 3db240c (`bash .ci/run`, 8 cores). Every transistor figure is from the schematic with junction areas and estimated wire loads; nothing is laid out or extracted yet. The verdict of that run is `SIGNOFF OPEN`: every row below that is not met is listed in `signoff/pending`.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| dc_typical: DC error at +-60% FS, 128 cycles after 32, before trim | at most 1 %FS | 0.625 %FS | tt, vin = -0.3 V (mean code 0.6094) and +0.3 V (2.3906) | schematic | met |
| dc_corners: the same with mismatch, 3 samples | at most 3 %FS | 1.98 %FS | tt, ss_cold and ff_hot, vin = +0.3 V, sample 1 | schematic | met |
| power: total supply power while converting | at most 3 mW | 1.10 mW | tt, vin = +0.3 V | schematic | met |
| power_stretch | at most 2 mW | 1.10 mW | tt | schematic | met (stretch) |
| vco_f0: free-running frequency after trim | 185 to 215 MHz | 189.7 MHz | ss_cold (189.7 to 204.8) | schematic, held to an extracted-layout row | met on the schematic |
| vco_linearity: deviation over +-50 MHz | at most 1.5 % of span | 1.31 % | ff_hot (1.27 to 1.31) | schematic, held to an extracted-layout row | met on the schematic |
| ota_gain | at least 40 dB | 44.7 dB | ff_hot | schematic | met |
| integrator_pm | at least 55 deg | 88.8 deg | ss_cold | schematic | met |
| cmfb_pm | at least 55 deg | 74.8 deg | ff_hot | schematic | met |
| vref_pm | at least 55 deg | 81.4 deg | ff_hot | schematic | met |
| vref_startup: I_ref within 1% after the supply | at most 300 ns | 168 ns | ss_cold, 100 ns ramp | schematic | met |
| model_sndr: SNDR at -3 dBFS, worst corner with mismatch | at least 60 dB | | | model | not built yet |
| model_sndr_stretch | at least 66 dB | | | model | not built yet (stretch) |
| model_agreement | at most 1 %FS | | | model and schematic | not built yet |
| logic_bench, logic_reset | 0 | | | RTL | not built yet |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | | | routed logic | not built yet |

The ideal loop in the model (no noise, no mismatch, measured Kvco of 330 MHz/V) gives 65.9 to 71.5 dB of SQNR at -3 dBFS for tones of 413 and 620 kHz, with every loop coefficient scaled from 0.78 to 1.35, and clips no cycle (`python3 -m model.place`, run by `make test`). This is not the model_sndr row, which also needs noise, mismatch and the measured curvature.

Each block's shortest bench at the crossings of the specification's ranges is recorded in `doc/runs/crossings.txt` (`make crossings`, schematic, commit bb0da75, modulator_dc not run). Wherever the ring runs, it trims into 195.9 to 202.6 MHz and its fastest code stays under the counter's ceiling of 387 MHz (371.8 MHz at ring_fast). At ss with 1.62 V, -40 C and the passives low (ss_cold_rc_low) the ring stops at trim code 4 in both VCO benches, so neither gives a figure there. The linearity misses its 1.5% row at ff with 1.62 V and 105 C (2.33%), at ff with the passives high (2.58%) and at ring_slow (2.06%). Every other row is met.

### Simulation time

| run | CPU time | wall time |
|---|---|---|
| one modulator_dc run at tt (2.07 us from a zero state, one ngspice thread) | 3.3 min | 3.3 min |
| the whole CI run (`bash .ci/run`, 8 cores) | 89 min | 13.4 min |

## Set-up and use

Two commands do all the work on a fresh clone. Both first run `scripts/setup.sh`, which installs any missing tool below from Debian's packages and the Python packages from PyPI (root is needed for the former):

- `make` builds the logic for ngspice and the VCO core's GDS from source and converts at the typical corner (vin = -0.3 V and +0.3 V), printing the mean codes, the supply power and the count slips.
- `make test` runs the Python tests, the logic testbench and then `signoff run` on `signoff/reaq_vco.toml` (the drawn core alone) and on `signoff/reaq.toml` (the whole design) side by side.

`.ci/run` calls `make test` and prints `signoff/pending`.

The project needs these tools:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is listed in `signoff/pending` |
| ngspice (with XSPICE d_cosim and `vlnggen`) | every bench |
| Verilator | the logic inside ngspice |
| Icarus Verilog | the logic testbench |
| Python 3 with numpy, scipy and pytest | the loop model, the readouts and fitting scripts, and the tests |
| KLayout's Python module (`$PYTHON_EXE`, default `/opt/eda/bin/python3`) | the layout script of the VCO core |
| Magic, Netgen and KLayout | DRC, LVS and extraction, run by `signoff` |
| sky130A under `$PDK_ROOT` | device models |

## Repository

| folder | contents |
|---|---|
| `design/` | one SPICE subcircuit a file |
| `rtl/`, `tb/` | the quantizer logic, its d_cosim build and its testbench |
| `benches/` | ngspice decks and their measurement scripts |
| `layout/` | the klayout.db script of the VCO core and its picture script |
| `model/` | the loop model, FFT and SNDR |
| `signoff/` | `reaq.toml`, `reaq_vco.toml`, the locked limits and `pending` |
| `tests/` | pytest; `tests/faults/` holds the planted faults |
| `doc/` | design review table, design notes, recorded runs |

Other make targets record runs that are too long for CI, failures included: `make crossings`, `make overload`, `make reset-release`, `make spectrum`, `make phase-steps`, `make dac-toggle` and `make sensitivity`. Their records are in `doc/runs/` and are summarised under Results, each with the commit and the view it ran on.

## Reference

The VCO quantizer follows A. Iwata, N. Sakimura, M. Nagata and T. Morie, "The Architecture of Delta Sigma Analog-to-Digital Converters Using a Voltage-Controlled Oscillator as a Multibit Quantizer", IEEE Transactions on Circuits and Systems II, 1999 (Section II, equations (4) and (5)).
