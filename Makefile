CONFIG  := signoff/ldo.toml
BENCHES := iq vout regulation dropout loopgain loadstep line startup psrr dip release edges model zout noise train
CORNERS := tt ss ff
BENCH   ?=
CORNER  ?= tt
SAMPLES ?= 0
JOBS    ?=

CELLS   := ldo_core
CELL    ?= ldo_core

.DEFAULT_GOAL := help

.PHONY: help sim test signoff check results layout drc lvs pex core_signoff kit_rules layout_png model records plots datasheet

# name checks, before any work
one_of = $(and $(filter 1,$(words $(1))),$(if $(findstring %,$(1)),,$(filter $(1),$(2))))
digits_removed = $(subst 0,,$(subst 1,,$(subst 2,,$(subst 3,,$(subst 4,,$(subst 5,,$(subst 6,,$(subst 7,,$(subst 8,,$(subst 9,,$(1)))))))))))
whole_number = $(and $(filter 1,$(words $(1))),$(if $(call digits_removed,$(1)),,yes))

$(foreach pair,bench:BENCH corner:CORNER samples:SAMPLES cell:CELL jobs:JOBS, \
    $(if $(filter command line,$(origin $(word 1,$(subst :, ,$(pair))))), \
        $(error make variables are upper case: write $(word 2,$(subst :, ,$(pair))), not $(word 1,$(subst :, ,$(pair))))))

ifneq ($(filter sim,$(MAKECMDGOALS)),)
ifeq ($(strip $(BENCH)),)
$(error make sim needs BENCH, one of: $(BENCHES))
endif
ifeq ($(call one_of,$(BENCH),$(BENCHES)),)
$(error unknown BENCH '$(BENCH)'; valid benches: $(BENCHES))
endif
endif
ifeq ($(call one_of,$(CORNER),$(CORNERS)),)
$(error unknown CORNER '$(CORNER)'; valid corners: $(CORNERS))
endif
ifeq ($(call one_of,$(CELL),$(CELLS)),)
$(error unknown CELL '$(CELL)'; drawn cells: $(CELLS))
endif
ifeq ($(call whole_number,$(SAMPLES)),)
$(error SAMPLES '$(SAMPLES)' is not a whole number)
endif
ifneq ($(JOBS),)
ifeq ($(call whole_number,$(JOBS)),)
$(error JOBS '$(JOBS)' is not a whole number)
endif
endif

jobs = $(if $(JOBS),-j $(JOBS))

help:
	@echo "Targets, with their time on 8 cores:"
	@echo
	@echo "  make sim BENCH=loadstep CORNER=ss   one testbench at one corner on the extracted core, well under a minute to a few minutes"
	@echo "  make check                          the tests, the kit rules and every configuration in signoff/, about 40 minutes"
	@echo
	@echo "  make test                           the tests alone, seconds"
	@echo "  make layout                         build/gds/ldo_core.gds from layout/ldo_core.tcl, seconds"
	@echo "  make drc lvs pex                    signoff/ldo_core.toml whole and build/extracted/ldo_core.spice, about 10 minutes"
	@echo "  make kit_rules                      two kit rules on the drawn core, seconds"
	@echo "  make layout_png                     doc/ldo_core_layout.png, seconds"
	@echo "  make model                          the model fitted and compared at CORNER, about 2 minutes"
	@echo "  make records                        psrr, zout, noise and the load-step trains for the datasheet, about 6 minutes"
	@echo "  make signoff                        every configuration in signoff/, about 40 minutes"
	@echo "  make results                        the Results table of README.md from the last whole run, seconds"
	@echo "  make plots                          doc/plots, seconds, or about 40 minutes when make signoff runs first"
	@echo "  make datasheet                      doc/plots and doc/datasheet.md, seconds, or up to about 46 minutes"
	@echo "                                      when make signoff and make records run first"
	@echo
	@echo "Variables: BENCH ($(BENCHES)),"
	@echo "CORNER ($(CORNERS), tt by default), SAMPLES (mismatch samples for make sim, 0 by default),"
	@echo "CELL ($(CELLS)) and JOBS (cores for signoff, all by default)."

# one bench at one corner, away from the whole run in build/signoff/ldo
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES) --out build/sim/$(BENCH)_$(CORNER) $(jobs)

test:
	tclsh tests/run.tcl

# every configuration in signoff/, whole
signoff: layout
	@cat signoff/pending
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    start=$$(date +%s); \
	    signoff run $$config $(jobs) || status=1; \
	    name=$$(basename $$config .toml); \
	    mkdir -p build/signoff/$$name; \
	    echo "$$(( $$(date +%s) - start )) $(or $(JOBS),$$(nproc))" > build/signoff/$$name.wall_s; \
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

layout: build/gds/$(CELL).gds

build/gds/ldo_core.gds: layout/ldo_core.tcl layout/extblock.py
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ldo_core.tcl < /dev/null > build/gds/ldo_core.log 2>&1
	@test -s $@ || { echo "magic wrote no $@; see build/gds/ldo_core.log" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# One run serves any of drc, lvs and pex, since each signoff run empties its
# folder. The extraction keeps its log apart for the same reason.
drc lvs pex: core_signoff
	@:

core_signoff: layout
	signoff run $(CORE) $(jobs)
	signoff extract $(CORE) $(CELL) --out build/extracted/log $(jobs)

kit_rules: layout
	$(PYTHON_EXE) scripts/kit_rules.py build/gds/ldo_core.gds ldo_core

layout_png: layout
	$(PYTHON_EXE) layout/plot.py build/gds/ldo_core.gds doc/ldo_core_layout.png

# behavioural model against the transistors at one corner
model: layout
	@mkdir -p build/model
	openvaf model/ldo.va -o build/model/ldo.osdi
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER) $(jobs)
	@grep -h -E '^(parameter|amplifier|pass gate|boost slew|output pole|model_undershoot|transistor_undershoot|undershoot_error)' \
	    build/model/$(CORNER)/spec/model/$(CORNER)/command.log

# records for the datasheet, on the extracted core and the model
RECORDS := build/records

records: layout
	rm -f $(addprefix $(RECORDS)/,psrr.csv zout.csv noise.csv train_tt_transistors.csv train_model.csv)
	signoff sim $(CONFIG) psrr zout noise --corner tt,ss,ff -j $(or $(JOBS),8) --out $(RECORDS)/transistors
	signoff sim $(CONFIG) train --corner tt -j $(or $(JOBS),8) --out $(RECORDS)/train_tt
	signoff sim $(CONFIG) model --corner tt,ss,ff -j $(or $(JOBS),8) --out $(RECORDS)/model
	tclsh scripts/records.tcl $(RECORDS)
	tclsh scripts/model_train.tcl $(RECORDS)

# datasheet from the last whole run and the records
SIGNOFF_OUT := build/signoff/ldo

# Say what a missing input costs before the long run starts. The lines run
# under make -n as well, where the sub-make only prints.
plots:
	@if [ ! -f $(SIGNOFF_OUT)/spec/values.csv ] || [ ! -f $(SIGNOFF_OUT).wall_s ]; then \
	    echo "no whole run in $(SIGNOFF_OUT); running make signoff first, about 40 minutes on 8 cores" >&2; \
	    $(MAKE) --no-print-directory signoff; \
	fi
	tclsh scripts/plots.tcl $(SIGNOFF_OUT) doc/plots

datasheet:
	@+if [ ! -f $(RECORDS)/train_model.csv ]; then \
	    echo "no records in $(RECORDS); running make records after the plots, about 6 minutes on 8 cores" >&2; \
	fi
	@$(MAKE) --no-print-directory plots
	@if [ ! -f $(RECORDS)/train_model.csv ]; then $(MAKE) --no-print-directory records; fi
	tclsh scripts/datasheet.tcl $(SIGNOFF_OUT) $(RECORDS) doc/datasheet.md
