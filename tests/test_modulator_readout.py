"""The readout of benches/modulator_dc.sp, run on waveforms with a known answer."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

HEADER = """readout check
.csparam vin_c={vin}
.csparam vdd_c=1.8
.csparam first_edge_c=105n
.csparam tsettle_c=720n
.csparam trelease_c=400n
Vdd vdd 0 1.8
Rload vdd 0 3k
{sources}
.subckt integrator
{integrator}
.ends
xdut integrator
.control
tran 50p 2.05u
"""

# q is registered on the falling edge, so a new code appears 5.05 ns after each rising edge at 105 ns + k 10 ns
TOGGLE = "PULSE(0 1.8 110.05n 50p 50p 9.9n 20n)"


def readout():
    deck = (ROOT / "benches" / "modulator_dc.sp").read_text()
    return deck[deck.index("* MEAN CODE"):]


INTEGRATOR = "Vp voutp 0 {voutp}\nVn voutn 0 1.0\nRp voutp 0 1k\nRn voutn 0 1k"


def run(tmp_path, sources, vin=0.3, voutp="1.0", integrator=INTEGRATOR):
    deck = tmp_path / "readout.sp"
    deck.write_text(HEADER.format(vin=vin, sources=sources, integrator=integrator.format(voutp=voutp)) + readout())
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def test_alternating_low_bit(tmp_path):
    figures = run(tmp_path, f"V0 q0 0 {TOGGLE}\nV1 q1 0 1.8\nR0 q0 0 1k\nR1 q1 0 1k")
    assert figures["mean_code"] == pytest.approx(2.5)
    assert figures["error_pct_fs"] == pytest.approx(100 * 0.1 / 1.5)
    assert figures["power_mw"] == pytest.approx(1.08, rel=1e-3)


def test_bit_weights_are_not_swapped(tmp_path):
    figures = run(tmp_path, f"V0 q0 0 1.8\nV1 q1 0 {TOGGLE}\nR0 q0 0 1k\nR1 q1 0 1k", vin=-0.3)
    assert figures["mean_code"] == pytest.approx(2.0)
    assert figures["error_pct_fs"] == pytest.approx(100 * 1.4 / 1.5)


def test_missing_output_gives_no_figure(tmp_path):
    figures = run(tmp_path, "V0 q0 0 0\nR0 q0 0 1k")
    assert not figures


def test_integrator_settling_figures(tmp_path):
    # 20 mV at release, 50 mV up to 600 ns and 0 in the window (edges 16 to 31 after release: 565 to 715 ns)
    voutp = "PWL(0 1.02 450n 1.02 451n 1.05 600n 1.05 601n 1.0)"
    figures = run(tmp_path, f"V0 q0 0 0\nV1 q1 0 1.8\nR0 q0 0 1k\nR1 q1 0 1k", voutp=voutp)
    assert figures["vout_release_mv"] == pytest.approx(20, abs=0.5)
    assert figures["vout_settle_mv"] == pytest.approx(50, abs=0.5)


def test_missing_integrator_gives_no_figure(tmp_path):
    figures = run(tmp_path, "V0 q0 0 0\nV1 q1 0 1.8\nR0 q0 0 1k\nR1 q1 0 1k", integrator="Rx x 0 1k")
    assert not figures
