#!/bin/sh
# Run the d_cosim smoke test
set -eu

here=$(cd "$(dirname "$0")" && pwd)
rtl="$here/../../rtl"
run="${1:-.}"

# Compile the logic into the run folder
# The smoke test starts at the 1/16 LSB gear, so that it sees the gears shift down.
mkdir -p "$run"
cd "$run"
echo "cosim_smoke: compiling ullic_ctrl_cosim.vvp in $(pwd)"
iverilog -g2012 -s ullic_ctrl_cosim -P ullic_ctrl_cosim.START_TRACKING=1 -P ullic_ctrl_cosim.FIRST_GEAR=1 \
  -o ullic_ctrl_cosim.vvp "$rtl/ullic_ctrl_cosim.sv" "$rtl/ullic_ctrl.sv"

# Run the deck single-threaded
echo "cosim_smoke: running ngspice"
status=0
ngspice -b "$here/cosim_smoke.sp" > cosim_smoke.log 2>&1 || status=$?
grep '^smoke\|^cosim smoke\|^[a-z_]* = ' cosim_smoke.log || true

# Pass only on the deck's own verdict and exit code
if [ "$status" -ne 0 ] || ! grep -q '^cosim smoke PASS' cosim_smoke.log; then
  echo "cosim_smoke: failed (ngspice exit $status), see $(pwd)/cosim_smoke.log"
  exit 1
fi
