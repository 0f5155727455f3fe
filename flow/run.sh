#!/bin/sh
# Stock OpenROAD flow on the decimator
set -eu

work=$1
cores=${2:-2}
config=$(cd "$(dirname "$0")" && pwd)/config.mk

# Run from the work folder, because some steps write beside their current folder
mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$PWD" NUM_CORES="$cores" finish
