SIGNOFF ?= signoff
CONFIG := signoff/pontia.toml
BENCHES := ac ac_cpd2p5 noise compress power receive prbs balance stability startup powerup op

.PHONY: test unit signoff typical decoder layout clean

# CI entry point
test: unit layout signoff
	$(SIGNOFF) run signoff/tia_input.toml

unit:
	python3 -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# Every bench at the typical corner, then the table of rows. A bench whose row is missed still
# prints its line, and the target fails at the end, after the table.
typical:
	@mkdir -p build
	@failed=""; for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt > build/typical.$$bench.log 2>&1 || failed="$$failed $$bench"; \
	done; \
	awk 'FNR <= 2 && NR > 2 { next } { print }' $(foreach bench,$(BENCHES),build/signoff/pontia.sim.$(bench)/spec/table.md); \
	if [ -n "$$failed" ]; then echo "missed or failed at tt:$$failed (logs in build/typical.BENCH.log)"; exit 1; fi

decoder:
	$(SIGNOFF) sim $(CONFIG) decoder

# The input stage's GDS from the kit's PCells, which KLayout finds through KLAYOUT_PATH
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tia_input.py

clean:
	rm -rf build
