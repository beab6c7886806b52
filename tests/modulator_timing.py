import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

# SYNTHETIC MODULATOR RUN
VDD = 1.8
PERIOD = 10e-9
FIRST_EDGE = 105e-9
RELEASE = 400e-9
SETTLE = 720e-9
