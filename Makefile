CONFIG  := signoff/ldo.toml
BENCHES := iq vout regulation dropout loopgain loadstep line startup psrr dip release edges
CORNERS := tt ss ff
BENCH   ?=
CORNER  ?= tt

.PHONY: sim test signoff check results layout drc lvs pex model datasheet

sim:
	@if ! echo " $(BENCHES) " | grep -q " $(BENCH) " || [ -z "$(BENCH)" ]; then \
	    echo "unknown BENCH '$(BENCH)'; valid benches: $(BENCHES)" >&2; exit 2; fi
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER) " || [ -z "$(CORNER)" ]; then \
	    echo "unknown CORNER '$(CORNER)'; valid corners: $(CORNERS)" >&2; exit 2; fi
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/run.tcl

# every configuration in signoff/, whole
signoff:
	@cat signoff/pending
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    start=$$(date +%s); \
	    signoff run $$config || status=1; \
	    name=$$(basename $$config .toml); \
	    mkdir -p build/signoff/$$name; \
	    echo "$$(( $$(date +%s) - start )) $$(nproc)" > build/signoff/$$name.wall_s; \
	    echo "$$config: $$(cut -d" " -f1 build/signoff/$$name.wall_s) s wall time"; \
	done; exit $$status

# results table of the last whole run into README.md
results:
	tclsh scripts/results.tcl signoff/ldo.toml README.md

check: test signoff

layout drc lvs pex model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1
