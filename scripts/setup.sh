#!/usr/bin/env bash
# ==============================================================================
# setup.sh          Installs and checks the tools the project uses
# ==============================================================================
set -euo pipefail

PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
PDK="${PDK:-sky130A}"

# ------------------------------------------------------------------------------
# Packages
# ------------------------------------------------------------------------------
missing=()
for tool in make python3 git; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -q
    apt-get install -y -q "${missing[@]}"
fi
python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install -q pytest

# ------------------------------------------------------------------------------
# Tools that cannot be installed from here
# ------------------------------------------------------------------------------
for tool in ngspice yosys iverilog vvp openroad signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed; the macro cannot be signed off without it"; exit 1; }
done
[ -f "$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice" ] || { echo "setup: no $PDK kit under $PDK_ROOT"; exit 1; }
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "setup: FLOW_HOME does not hold the OpenROAD flow"; exit 1; }
echo "setup: tools present"
