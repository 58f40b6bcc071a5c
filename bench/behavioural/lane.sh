#!/usr/bin/env bash
# Lane bench at tt on the behavioural stand-ins, with the transistor flip-flops, dividers and demux stages
set -euo pipefail
cd "$(dirname "$0")/../.."
make -s netlists
out=build/behavioural
rm -rf "$out" && mkdir -p "$out"
cat > "$out/header.spice" <<HEADER
* tt
.include ${PDK_ROOT:?PDK_ROOT must name the folder that holds asap7}/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param rfac=1.0
.param cfac=1.0
HEADER
{
  for cell in rx_term ctle bias summer tap_dac slicer sr_latch thr_dac clkbuf; do cat "bench/behavioural/$cell.sp"; done
  for cell in rx_pad dff div2 demux2; do cat "build/cells/$cell.spice"; done
} > "$out/cells.spice"
SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 SIGNOFF_HEADER="$PWD/$out/header.spice" SIGNOFF_NETLIST="$PWD/$out/cells.spice" \
  SIGNOFF_DIR="$PWD/$out" python3 -m sevrx.lane "$@"
