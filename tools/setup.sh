#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------------
# setup.sh: install the Python packages and check the tools
# ----------------------------------------------------------------------------------------------------
set -euo pipefail

python=${PYTHON:-python3}

# Python packages the project imports
missing=()
for package in numpy pytest matplotlib klayout; do
    "$python" -c "import $package" 2>/dev/null || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    # Debian's own Python refuses pip; its packages then come from apt.
    if ! "$python" -m pip install --quiet "${missing[@]}"; then
        apt-get update -qq
        apt-get install -y -qq $(printf 'python3-%s ' "${missing[@]}")
    fi
fi

# tools used as installed
for tool in ngspice iverilog verilator yosys openroad klayout signoff make patch; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "setup: ngspice has no ivlng.so for d_cosim" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: the ihp-sg13g2 kit is not under PDK_ROOT" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup: OpenROAD-flow-scripts is not under FLOW_HOME" >&2; exit 1; }
