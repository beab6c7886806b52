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

RESULTS_TABLE

## Set-up and use

Two commands do all the work on a fresh clone, once the tools below are on the machine:

- `make` builds the logic for ngspice from source and converts at the typical corner (vin = -0.3 V and +0.3 V), printing the mean codes and the supply power.
- `make test` runs the Python tests, the logic testbench and then `signoff run signoff/reaq.toml`.

`.ci/run` installs the Python packages and any missing system tool, and then calls `make test`.

The project needs these tools:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is listed in `signoff/pending` |
| ngspice (with XSPICE d_cosim and `vlnggen`) | every bench |
| Verilator | the logic inside ngspice |
| Icarus Verilog | the logic testbench |
| Python 3 with numpy, scipy and pytest | the loop model, the fitting scripts and the tests |
| sky130A under `$PDK_ROOT` | device models |

## Repository

| folder | contents |
|---|---|
| `design/` | one SPICE subcircuit a file |
| `rtl/`, `tb/` | the quantizer logic, its d_cosim build and its testbench |
| `benches/` | ngspice decks and their measurement scripts |
| `model/` | the loop model, FFT and SNDR |
| `signoff/` | `reaq.toml`, the locked limits and `pending` |
| `tests/` | pytest |
| `doc/` | design review table, design notes, recorded runs |

Other make targets record runs that are too long for CI, failures included: `make reset-release` (reset released 100 ns and 1 us after the ramp) and `make vco-crossings` (the ring at the extremes of the specification's ranges).

## Reference

The VCO quantizer follows A. Iwata, N. Sakimura, M. Nagata and T. Morie, "The Architecture of Delta Sigma Analog-to-Digital Converters Using a Voltage-Controlled Oscillator as a Multibit Quantizer", IEEE Transactions on Circuits and Systems II, 1999 (Section II, equations (4) and (5)).
