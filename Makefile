# SPDX-License-Identifier: Apache-2.0
SIGNOFF ?= signoff
CONFIG := signoff/pontia.toml
BENCHES := ac ac_cpd2p5 ac_lit noise noise_lit compress power receive prbs balance balance_corners stability startup powerup \
           op op_settings in_1db eye_g0_full psrr servo_step decoder gain_block gain_step model

.PHONY: test unit signoff typical decoder crossings layout flow clean

# CI entry point
test: unit layout signoff
	$(SIGNOFF) run signoff/tia_input.toml

unit:
	python3 -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# Every bench at the typical corner, then the table of rows. A bench whose row is missed still
# prints its line, and the target fails at the end, after the table.
typical: layout
	@mkdir -p build
	@failed=""; for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt > build/typical.$$bench.log 2>&1 || failed="$$failed $$bench"; \
	done; \
	awk 'FNR <= 2 && NR > 2 { next } { print }' $(foreach bench,$(BENCHES),build/signoff/pontia.sim.$(bench)/spec/table.md); \
	if [ -n "$$failed" ]; then echo "missed or failed at tt:$$failed (logs in build/typical.BENCH.log)"; exit 1; fi

decoder:
	$(SIGNOFF) sim $(CONFIG) decoder

# Each block's shortest bench at the crossings of tools/crossings.toml, outside CI. Every crossing is
# run and written to doc/crossings.rst, misses too, and the target fails at the end if any was missed.
CROSSINGS := ff_1v14_hot ss_1v26_cold ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
CROSSING_BENCHES := startup decoder op balance_corners gain_block ac

crossings: layout
	@rm -rf build/crossings && mkdir -p build/crossings
	@python3 tools/crossings.py --runs build/crossings --start
	@failed=""; for crossing in $(CROSSINGS); do \
	    echo "crossing $$crossing"; \
	    $(SIGNOFF) sim tools/crossings.toml $(CROSSING_BENCHES) --corner $$crossing --samples 0 -j 2 \
	        --out build/crossings/$$crossing > build/crossings/$$crossing.log 2>&1 || failed="$$failed $$crossing"; \
	done; \
	python3 tools/crossings.py --config tools/crossings.toml --runs build/crossings --crossings $(CROSSINGS) \
	    --benches $(CROSSING_BENCHES) --command "make crossings" doc/crossings.rst || exit 1; \
	if [ -n "$$failed" ]; then echo "missed or failed:$$failed (logs in build/crossings/CROSSING.log)"; exit 1; fi

# The decoder through the stock OpenROAD flow, and its routed netlist written back as the decoder's SPICE
flow:
	sh flow/gain_decoder.sh
	python3 -m pontia.decoder_netlist

# The input stage's GDS from the kit's PCells, which KLayout finds through KLAYOUT_PATH
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tia_input.py

clean:
	rm -rf build
