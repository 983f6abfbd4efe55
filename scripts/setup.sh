#!/usr/bin/env bash
# Installs what the project uses on a fresh machine. --plots adds gnuplot for the datasheet plots.
set -euo pipefail

export DEBIAN_FRONTEND=noninteractive
packages=(make g++ patch rsync diffutils)
[ "${1:-}" = "--plots" ] && packages+=(gnuplot-nox)

missing=()
for pkg in "${packages[@]}"; do
  dpkg -s "$pkg" >/dev/null 2>&1 || missing+=("$pkg")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}"
fi

# LOGIC SIMULATORS
# The machine image carries newer Verilator and Icarus builds on PATH; Debian's packages
# serve where they are missing.
logic=()
command -v verilator >/dev/null || logic+=(verilator)
command -v iverilog >/dev/null || logic+=(iverilog)
if [ ${#logic[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq "${logic[@]}"
fi

# TOOLS THAT COME WITH THE MACHINE
# ngspice, signoff, KLayout, OpenROAD, Yosys and the IHP SG13G2 kit are part of the machine
# image and have no package; the flow also needs FLOW_HOME.
for tool in ngspice signoff klayout openroad yosys; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed on this machine" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup: the OpenROAD flow is not under FLOW_HOME" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: the IHP SG13G2 kit is not under PDK_ROOT" >&2; exit 1; }
