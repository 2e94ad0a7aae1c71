#!/usr/bin/env bash
# Installs the Debian packages that the build and tests use, where missing,
# and checks for the tools that come with the machine image.
set -euo pipefail

need=()
for package in tcl tcllib make g++; do
    dpkg -s "$package" >/dev/null 2>&1 || need+=("$package")
done
if [ ${#need[@]} -gt 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq "${need[@]}"
fi

# Icarus, for the model and the logic's benches
if ! command -v iverilog >/dev/null || ! command -v vvp >/dev/null; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq iverilog
fi

# numpy, for the spectra and the decimation filter's reference
if ! python3 -c "import numpy" 2>/dev/null; then
    python3 -m pip install --quiet numpy
fi

missing=0
for tool in ngspice verilator iverilog vvp signoff tclsh magic netgen klayout python3 openroad yosys; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not installed" >&2
        missing=1
    fi
done
if ! python3 -c "import klayout.db, klayout.lay" 2>/dev/null; then
    echo "setup: python3 has no klayout module, which the layout build uses" >&2
    missing=1
fi
if [ ! -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ]; then
    echo "setup: OpenROAD-flow-scripts are not under ${FLOW_HOME:-/opt/orfs/flow}, which the flow bench uses" >&2
    missing=1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
    echo "setup: the IHP SG13G2 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
    missing=1
fi
exit $missing
