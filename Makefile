CONFIG  := signoff/ldo.toml
BENCHES := iq vout regulation dropout loopgain loadstep line startup psrr dip release edges
CORNERS := tt ss ff
BENCH   ?=
CORNER  ?= tt

.PHONY: sim test signoff check results layout drc lvs pex kit_rules layout_png model datasheet

sim:
	@if ! echo " $(BENCHES) " | grep -q " $(BENCH) " || [ -z "$(BENCH)" ]; then \
	    echo "unknown BENCH '$(BENCH)'; valid benches: $(BENCHES)" >&2; exit 2; fi
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER) " || [ -z "$(CORNER)" ]; then \
	    echo "unknown CORNER '$(CORNER)'; valid corners: $(CORNERS)" >&2; exit 2; fi
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/run.tcl

# every configuration in signoff/, whole
signoff: layout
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
	tclsh scripts/results.tcl signoff/ldo.toml README.md signoff/ldo_core.toml

check: test kit_rules signoff

# drawn core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE    := signoff/ldo_core.toml
PYTHON_EXE ?= python3

.DELETE_ON_ERROR:

layout: build/gds/ldo_core.gds

build/gds/ldo_core.gds: layout/ldo_core.tcl layout/extblock.py
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ldo_core.tcl < /dev/null > build/gds/ldo_core.log 2>&1
	@test -s $@ || { echo "magic wrote no $@; see build/gds/ldo_core.log" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

drc lvs: layout
	signoff run $(CORE) --only $@ -j 3

pex: layout
	signoff run $(CORE) --only pex -j 3
	signoff extract $(CORE) ldo_core

kit_rules: layout
	$(PYTHON_EXE) scripts/kit_rules.py build/gds/ldo_core.gds ldo_core

layout_png: layout
	$(PYTHON_EXE) layout/plot.py build/gds/ldo_core.gds doc/ldo_core_layout.png

model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1
