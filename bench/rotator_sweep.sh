#!/usr/bin/env bash
# ============================================================================
# rotator_sweep.sh : L rotator over 128 codes in the loaded tree
# ============================================================================
set -euo pipefail

corner_dir=$SIGNOFF_DIR/corner
tclsh bench/clock_sweep.tcl "$corner_dir"
python3 bench/clock_edges.py rotator "$corner_dir/clock_edges.txt" --column l
