#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic/reset}
mkdir -p "$work"
cd "$work" || exit 1

if ! iverilog -g2012 -o reset_tb.vvp "$root/tb/reset_tb.sv" "$root/rtl/dewtap_ctrl.sv"; then
  echo "reset: iverilog failed" >&2
  exit 1
fi

vvp -n reset_tb.vvp > reset.log 2>&1
status=$?
cat reset.log
if [ "$status" -ne 0 ]; then
  echo "reset: vvp exited with $status" >&2
  exit 1
fi

if ! grep -Eq '^unknown_outputs = [0-9]+$' reset.log; then
  echo "reset: no unknown_outputs line in the log" >&2
  exit 1
fi
