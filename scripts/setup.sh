#!/usr/bin/env bash
# Installs what the build and the tests need, where it is missing.
set -euo pipefail

missing=()
for tool in ngspice verilator iverilog g++ patch; do
  command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ "${#missing[@]}" -gt 0 ]; then
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

python3 -c "import numpy, scipy, pytest" 2>/dev/null \
  || python3 -m pip install -q --disable-pip-version-check numpy scipy pytest

# LAYOUT SCRIPT
layout_python="${PYTHON_EXE:-/opt/eda/bin/python3}"
"$layout_python" -c "import klayout.db" 2>/dev/null \
  || "$layout_python" -m pip install -q --disable-pip-version-check klayout \
  || { echo "$layout_python cannot import klayout.db"; exit 1; }

command -v signoff >/dev/null 2>&1 || { echo "signoff is not installed"; exit 1; }
