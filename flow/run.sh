#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
mkdir -p "$out"

# abc keeps its scratch files in /tmp; a TMPDIR set elsewhere breaks it
export TMPDIR=/tmp
export CHORAL_ROOT=$root

# ORFS writes a few files into its working directory, so it runs from the output folder
cd "$out"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" finish
