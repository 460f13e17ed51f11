# Eggbit build and sign-off

SHELL      := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
CELLS      := $(sort $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS    := $(wildcard signoff/*.toml)
# The crossings configuration adds corners that only a run by hand visits.
CONFIGS    := $(filter-out %.limits.toml signoff/eggbit_crossings.toml,$(CONFIGS))
# Each whole-macro ngspice run holds about 3 GB (seen in the tt runs of macro,
# access and trim) and the access runs on the extracted column up to 3.4 GB.
# Seven copies of the macro deck left 3.2 GB of 24 GiB free and eight were
# killed, so six run at once.
JOBS       ?= 6
# The drawn column, which every bench that instantiates it simulates extracted
COLUMN_BUILT := build/layout/eggbit_column.gds

.PHONY: all netlist rtl logic macro trim mc corners test pytest signoff untrimmed pending clean column flow record datasheet model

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
build/rtl/eggbit_slice_tb.vvp: DEFINES := -DSLICE_BENCH
$(TESTERS): rtl/eggbit_trim.sv tb/eggbit_tester.sv
	@mkdir -p build/rtl
	iverilog -g2012 $(DEFINES) -o $@ $^

# The trim search around the real-number model, and its reset test (Icarus)
logic:
	signoff sim signoff/eggbit.toml trim_rtl --corner tt
	signoff sim signoff/eggbit.toml trim_reset --corner tt

# SIGN-OFF
macro: netlist rtl
	signoff sim signoff/eggbit.toml macro --corner tt

trim: netlist rtl
	signoff sim signoff/eggbit.toml trim --corner tt

# The model bench's summary line is cut short, so its whole printout (access
# times, error and every fitted parameter) is shown from the run's own log.
model: netlist $(COLUMN_BUILT)
	signoff sim signoff/eggbit.toml model --corner tt --out build/model
	@cat build/model/spec/model/tt/command.log

# TRIM SEARCH FLOW
# The kit's stock OpenROAD flow on the trim search, at the slow and fast
# corners in one run. Its build folders are under build/flow/.
flow:
	@mkdir -p build
	flow/trim_flow.sh | tee build/flow.txt

# SWEEPS
# The margin bench of signoff/eggbit.toml with more fixed-seed samples than
# the specification's 40, at each condition of its rows; each run's figures
# stay under build/mc/.
MC_SAMPLES ?= 200
mc: netlist rtl
	@mkdir -p build/mc
	signoff sim signoff/eggbit.toml margin --corner ss_cold --at temp=0 --at vdd=1.35 --samples $(MC_SAMPLES) -j $(JOBS) \
	  --out build/mc/ss_cold_0c | tee build/mc/ss_cold_0c.txt
	signoff sim signoff/eggbit.toml margin --corner ss_cold --at temp=85 --at vdd=1.35 --samples $(MC_SAMPLES) -j $(JOBS) \
	  --out build/mc/ss_cold_85c | tee build/mc/ss_cold_85c.txt
	signoff sim signoff/eggbit.toml margin --corner tt --at vdd=1.2 --at temp=27 --samples $(MC_SAMPLES) -j $(JOBS) \
	  --out build/mc/tt_1v2 | tee build/mc/tt_1v2.txt

# The access and macro benches at ss, tt and ff devices, 1.35 and 1.95 V, and
# 0 and 85 C. Each run keeps its folder and printout under build/corners/,
# named BENCH_DEVICE_SUPPLY_TEMPERATURE (access_ss_1v35_85c). A run that fails
# does not stop the others: its printout ends with signoff's exit status, and
# scripts/shmoo.tcl marks its cell and exits non-zero after the whole table.
# The table is kept in build/corners/shmoo.md, and doc/shmoo.md carries it
# with its notes.
SHMOO_RUNS = $(foreach bench,access macro,$(foreach device,ss tt ff,$(foreach supply,1v35 1v95,$(foreach temperature,0c 85c,build/corners/$(bench)_$(device)_$(supply)_$(temperature).txt))))
corners: netlist rtl build/layout/eggbit_column.gds
	@mkdir -p build/corners
	rm -f $(SHMOO_RUNS)
	$(MAKE) -j $(JOBS) $(SHMOO_RUNS)
	tclsh scripts/shmoo.tcl build/corners | tee build/corners/shmoo.md

# The devices take the configuration's corners, whose resistors and capacitors
# go with them (high at ss_cold, low at ff_hot).
build/corners/%.txt:
	@mkdir -p build/corners
	IFS=_ read -r bench device supply temperature <<< "$*"; \
	case $$device in ss) corner=ss_cold ;; ff) corner=ff_hot ;; *) corner=$$device ;; esac; \
	signoff sim signoff/eggbit.toml $$bench --corner $$corner --at vdd=$${supply/v/.} --at temp=$${temperature%c} \
	  --out build/corners/$* > $@ 2>&1 || echo "signoff sim exited with status $$?" >> $@

pytest:
	python3 -m pytest -q tests

signoff: netlist rtl $(COLUMN_BUILT)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) | tee build/signoff-$$(basename $$config .toml).txt; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' \
	    || { echo "sign-off of $$config did not pass"; exit 1; }; \
	done

# COLUMN LAYOUT
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/eggbit_column.gds: layout/eggbit_column.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.txt 2>&1 < /dev/null \
	  || { echo "layout: magic failed on $<"; tail -n 20 build/layout/magic.txt; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@"; tail -n 20 build/layout/magic.txt; exit 1; }

# Sign-off of the drawn column, its extracted netlist, and the coupling into
# REFC from two columns placed at the macro's pitch (not run in CI).
column: netlist $(COLUMN_BUILT)
	signoff run signoff/eggbit_column.toml | tee build/signoff-eggbit_column.txt
	@tail -n 1 build/signoff-eggbit_column.txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' \
	  || { echo "column: sign-off of the layout failed (build/signoff-eggbit_column.txt)"; exit 1; }
	signoff extract signoff/eggbit_column.toml eggbit_column \
	  || { echo "column: extraction of build/layout/eggbit_column.gds failed"; exit 1; }
	@test -s build/extracted/eggbit_column.spice || { echo "column: no extracted netlist build/extracted/eggbit_column.spice"; exit 1; }
	@rm -f build/layout/eggbit_column_pair.spice
	COLUMN_PAIR=1 magic -dnull -noconsole -rcfile $(MAGICRC) layout/eggbit_column.tcl > build/layout/magic_pair.txt 2>&1 < /dev/null \
	  || { echo "column: magic failed on the two-column extraction"; tail -n 20 build/layout/magic_pair.txt; exit 1; }
	@test -s build/layout/eggbit_column_pair.spice || { echo "column: no two-column netlist build/layout/eggbit_column_pair.spice"; exit 1; }
	tclsh scripts/coupling.tcl build/layout/eggbit_column_pair.spice | tee build/layout/coupling.txt

doc/column_layout.png: build/layout/eggbit_column.gds scripts/layout_png.py
	GDS=$< PNG=$@ klayout -zz -r scripts/layout_png.py

# The error before trim has no bound, and signoff reports only the rows'
# figures, so this reads trim.untrimmed_error_mv from the trim bench's run at
# each of the specification's corners, prints it, and fails where a run or its
# figure is missing. Set with = so that only this target reads the limits file.
CORNERS = $(shell python3 -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("signoff/eggbit.limits.toml", "rb"))["corner"]))')
untrimmed:
	tclsh scripts/untrimmed.tcl build/signoff/eggbit/spec/trim $(CORNERS) | tee build/untrimmed.txt

pending:
	@echo "== signoff/pending"; cat signoff/pending

# DATASHEET
# The records in doc/records carry the name of the run that made them. The
# corners and make mc are run outside CI and seldom on the state of the
# sign-off run, so each takes its own name (CORNERS_RUN, MC_RUN), and an old
# record stays when its folder is missing.
SIGNOFF_BUILD ?= build/signoff
CORNERS_BUILD ?= build/corners
MC_BUILD ?= build/mc
record:
	@test -n "$(RUN)" || { echo 'record: name the run, as in make record RUN="CI on commit abc1234"'; exit 1; }
	python3 scripts/record.py --run "$(RUN)" --signoff $(SIGNOFF_BUILD) --corners $(CORNERS_BUILD) --corners-run "$(CORNERS_RUN)" \
	  --mc $(MC_BUILD) --mc-run "$(MC_RUN)"

datasheet:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q -r requirements.txt
	python3 scripts/datasheet.py

# The error before trim is read from what signoff run left, so it runs after it.
test: netlist rtl pytest signoff
	$(MAKE) untrimmed pending

clean:
	rm -rf build
