#!/bin/sh
# SPDX-License-Identifier: Apache-2.0
set -eu

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -o "$work/gain_decoder_tb.vvp" -s gain_decoder_tb tests/logic/gain_decoder_tb.sv rtl/gain_decoder.sv

# Figures are printed only once the simulation has ended cleanly
vvp -n "$work/gain_decoder_tb.vvp" > "$work/gain_decoder_tb.log"
cat "$work/gain_decoder_tb.log"
