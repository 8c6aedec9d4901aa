CONFIG  := signoff/ldo.toml
BENCHES := iq vout regulation dropout loopgain loadstep line startup psrr dip release edges model zout noise train
CORNERS := tt ss ff
BENCH   ?=
CORNER  ?= tt

CELLS   := ldo_core
CELL    ?= ldo_core

.PHONY: sim test signoff check results layout drc lvs pex kit_rules layout_png model records plots datasheet

# name checks, called before any work
check_bench = @if ! echo " $(BENCHES) " | grep -q " $(BENCH) " || [ -z "$(BENCH)" ]; then \
	    echo "unknown BENCH '$(BENCH)'; valid benches: $(BENCHES)" >&2; exit 2; fi
check_corner = @if ! echo " $(CORNERS) " | grep -q " $(CORNER) " || [ -z "$(CORNER)" ]; then \
	    echo "unknown CORNER '$(CORNER)'; valid corners: $(CORNERS)" >&2; exit 2; fi
check_cell = @if ! echo " $(CELLS) " | grep -q " $(CELL) " || [ -z "$(CELL)" ]; then \
	    echo "unknown CELL '$(CELL)'; drawn cells: $(CELLS)" >&2; exit 2; fi

sim:
	$(check_bench)
	$(check_corner)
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

layout:
	$(check_cell)
	@$(MAKE) --no-print-directory build/gds/$(CELL).gds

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
	signoff extract $(CORE) $(CELL)

kit_rules: layout
	$(PYTHON_EXE) scripts/kit_rules.py build/gds/ldo_core.gds ldo_core

layout_png: layout
	$(PYTHON_EXE) layout/plot.py build/gds/ldo_core.gds doc/ldo_core_layout.png

# behavioural model against the transistors at one corner
model:
	$(check_corner)
	@$(MAKE) --no-print-directory layout
	@mkdir -p build/model
	openvaf model/ldo.va -o build/model/ldo.osdi
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	@grep -h -E '^(parameter|amplifier|pass gate|boost slew|output pole|model_undershoot|transistor_undershoot|undershoot_error)' \
	    build/model/$(CORNER)/spec/model/$(CORNER)/command.log

# records for the datasheet, on the extracted core and the model
RECORDS := build/records

records: layout
	rm -f $(addprefix $(RECORDS)/,psrr.csv zout.csv noise.csv train_tt_transistors.csv train_model.csv)
	signoff sim $(CONFIG) psrr zout noise --corner tt,ss,ff -j 8 --out $(RECORDS)/transistors
	signoff sim $(CONFIG) train --corner tt -j 8 --out $(RECORDS)/train_tt
	signoff sim $(CONFIG) model --corner tt,ss,ff -j 8 --out $(RECORDS)/model
	tclsh scripts/records.tcl $(RECORDS)
	tclsh scripts/model_train.tcl $(RECORDS)

# datasheet from the last whole run and the records
SIGNOFF_OUT := build/signoff/ldo

plots:
	@test -f $(SIGNOFF_OUT)/spec/values.csv || $(MAKE) --no-print-directory signoff
	tclsh scripts/plots.tcl $(SIGNOFF_OUT) doc/plots

datasheet: plots
	@test -f $(RECORDS)/train_model.csv || $(MAKE) --no-print-directory records
	tclsh scripts/datasheet.tcl $(SIGNOFF_OUT) $(RECORDS) doc/datasheet.md
