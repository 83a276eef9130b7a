#!/bin/sh
# SPDX-License-Identifier: Apache-2.0
set -eu

project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow

# Every run starts clean, so no stage is taken from an earlier RTL or SDC
rm -rf "$work"
mkdir -p "$work"

# abc hangs on a long TMPDIR
export TMPDIR=/tmp
export PROJECT="$project"

start=$(date +%s)
make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" \
    NUM_CORES="$(nproc)"
echo "flow: $(( $(date +%s) - start )) s"
