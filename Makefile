# Eggbit build and sign-off

SHELL      := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
CELLS      := $(sort $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))
# Each whole-macro ngspice run holds about 3 GB (seen in the tt runs of macro,
# access and trim), so seven at once fit in 24 GiB (seven copies of the macro
# deck left 3.2 GB free); with eight, runs were killed.
JOBS       ?= 7

.PHONY: all netlist rtl macro trim mc test pytest signoff untrimmed pending clean

all: netlist rtl

# NETLISTS
# xschem can exit 0 after writing a broken netlist, so each one is checked for
# its .subckt line and at least one device before it counts as built.
netlist: $(NETLISTS)

# The reference places the gate cells through their symbols, and its netlist
# carries copies of them.
build/netlist/eggbit_reference.spice: $(wildcard cells/*.sym) cells/eggbit_inv.sch cells/eggbit_nand2.sch cells/eggbit_nor3.sch

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< > build/netlist/$*.xschem.txt 2>&1 \
	  || { echo "xschem failed on $<"; cat build/netlist/$*.xschem.txt; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $< has no .subckt $*"; rm -f $@; exit 1; }
	@grep -qi '^x\?m\|^x.*sky130_fd_pr__\|^x.*eggbit_' $@ || { echo "netlist of $< holds no device"; rm -f $@; exit 1; }

# LOGIC
# One tester source serves every deck; a define picks its sequence.
TESTERS := $(foreach bench,macro trim power access slice,build/rtl/eggbit_$(bench)_tb.vvp)
rtl: $(TESTERS)

build/rtl/eggbit_macro_tb.vvp: DEFINES :=
build/rtl/eggbit_trim_tb.vvp: DEFINES := -DTRIM_BENCH
build/rtl/eggbit_power_tb.vvp: DEFINES := -DPOWER_BENCH
build/rtl/eggbit_access_tb.vvp: DEFINES := -DACCESS_BENCH
build/rtl/eggbit_slice_tb.vvp: DEFINES := -DTRIM_BENCH -DSLICE_BENCH
$(TESTERS): rtl/eggbit_trim.sv tb/eggbit_tester.sv
	@mkdir -p build/rtl
	iverilog -g2012 $(DEFINES) -o $@ $^

# SIGN-OFF
macro: netlist rtl
	signoff sim signoff/eggbit.toml macro --corner tt

trim: netlist rtl
	signoff sim signoff/eggbit.toml trim --corner tt

# SWEEPS
# Fixed-seed mismatch samples of one column: the margin bench's 120 runs
# (40 at ss_cold for each of 0 and 85 C, 40 at tt and 1.2 V for the stretch
# rows) run here, outside CI; each run's figures stay under build/sweeps/.
mc: netlist rtl
	@mkdir -p build/sweeps
	signoff sim signoff/sweeps/eggbit_margin.toml margin --corner ss_cold -j $(JOBS) --out build/sweeps/margin_ss_cold \
	  | tee build/sweeps/margin_ss_cold.txt
	signoff sim signoff/sweeps/eggbit_margin.toml margin --corner tt -j $(JOBS) --out build/sweeps/margin_tt \
	  | tee build/sweeps/margin_tt.txt

pytest:
	python3 -m pytest -q tests

signoff: netlist rtl
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) | tee build/signoff-$$(basename $$config .toml).txt; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' \
	    || { echo "sign-off of $$config did not pass"; exit 1; }; \
	done

# The specification's goal on trim.untrimmed_error_mv is one that signoff's goals
# check can't read (its row in signoff/pending says why), so this reads the
# figure from the trim bench's run at each of the specification's corners,
# prints it, and fails where a run or its figure is missing.
# Set with = so that only this target reads the limits file.
CORNERS = $(shell python3 -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("signoff/eggbit.limits.toml", "rb"))["corner"]))')
untrimmed:
	tclsh scripts/untrimmed.tcl build/signoff/eggbit/spec/trim $(CORNERS) | tee build/untrimmed.txt

pending:
	@echo "== signoff/pending"; cat signoff/pending

# The goal's own check reads what signoff run left, so it runs after it.
test: netlist rtl pytest signoff
	$(MAKE) untrimmed pending

clean:
	rm -rf build
