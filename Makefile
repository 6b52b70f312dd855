# ocstrip library build

CELLS := ocs_xnx2_1 ocs_mux2t_1 ocs_fa_1 ocs_cmp42e_1
BUILD := build
SHELL := /bin/bash

# One Python for every target: $PYTHON_EXE where set, else python3; set PYTHON to use another
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
export PYTHON

# The shell's PDK may name another kit, and the kit's ngspice and Magic set-up read it
export PDK := ihp-sg13g2

# test cells of the diffusion bands and of big-cell routing, drawn under build/cases and never shipped
CASES := ocs_case_n108 ocs_case_n200 ocs_case_full ocs_case_fa28 ocs_case_inv2w ocs_case_notch ocs_case_tg190 ocs_case_tg194

# test cells netlisted from a hierarchical schematic under build/cases/netlist; the even 4-2
# compressor is not routed yet, so tests/ocstrip/test_cmp42e.sh draws it as a listed miss and
# its layout is not among the cases
SCHEMATIC_CASES := ocs_case_cmp42e

OCSTRIP_SOURCES := $(wildcard ocstrip/*.tcl) ocstrip/run.sh tech/rules.tcl tech/template.tcl

NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
LAYOUTS := $(CELLS:%=$(BUILD)/mag/%.mag)
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)
CASE_LAYOUTS := $(CASES:%=$(BUILD)/cases/mag/%.mag)

.PHONY: all netlists layouts verilog views cases proof check-drawn test unit signoff ladder clean python-path
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: netlists layouts verilog

netlists: $(NETLISTS)
layouts: $(LAYOUTS)
verilog: $(VERILOG)

$(BUILD)/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym $$(wildcard cells/$$*/$$*_*.sch cells/$$*/$$*_*.sym) views/netlist.sh
	@mkdir -p $(@D)
	views/netlist.sh $* $(@D)

# Magic writes the GDS, LEF and ordering report beside the .mag
$(BUILD)/mag/%.mag: $(BUILD)/netlist/%.spice $(OCSTRIP_SOURCES)
	ocstrip/run.sh $* $< $(BUILD)

cases: $(CASE_LAYOUTS) $(SCHEMATIC_CASES:%=$(BUILD)/cases/netlist/%.spice)

$(BUILD)/cases/mag/%.mag: tests/cases/cells/$$*/$$*.spice $(OCSTRIP_SOURCES)
	ocstrip/run.sh $* $< $(BUILD)/cases

# The schematic instantiates the shipped cells' symbols, so any cell schematic or symbol is a source
$(SCHEMATIC_CASES:%=$(BUILD)/cases/netlist/%.spice): $(BUILD)/cases/netlist/%.spice: \
        $$(wildcard tests/cases/cells/$$*/*.sch tests/cases/cells/$$*/*.sym cells/*/*.sch cells/*/*.sym) views/netlist.sh
	@mkdir -p $(@D)
	views/netlist.sh $* $(@D) tests/cases/cells/$*

$(SCHEMATIC_CASES:%=$(BUILD)/cases/mag/%.mag): $(BUILD)/cases/mag/%.mag: $(BUILD)/cases/netlist/%.spice $(OCSTRIP_SOURCES)
	ocstrip/run.sh $* $< $(BUILD)/cases

$(BUILD)/verilog/%.v: cells/$$*/$$*.tcl views/verilog.tcl
	@mkdir -p $(@D)
	tclsh views/verilog.tcl $* $@

# Prove the sum identity of every adder and compressor function in cells/
proof:
	tclsh study/proof.tcl cells $(BUILD)/report/proof.txt

# Compare the drawn rails, wells, ties and pSD boxes with the row template; the fault draw_vdd_rail_low runs it
check-drawn:
	$(PYTHON) tests/tech/test_drawn.py Comparison DrawnCells

tech/rules.tcl: tech/rules.py
	$(PYTHON) tech/rules.py

# Copy the built views that the library ships into cells/
views: all
	for cell in $(CELLS); do \
	    cp $(BUILD)/netlist/$$cell.spice $(BUILD)/mag/$$cell.mag $(BUILD)/lef/$$cell.lef \
	        $(BUILD)/verilog/$$cell.v cells/$$cell/; \
	done

unit:
	bash tests/run.sh

signoff: all
	signoff run signoff/ocstrip.toml

# Cells and cases are drawn side by side, JOBS at a time (one a core unless set)
# nproc alone would give 1 under OMP_NUM_THREADS=1, which every ngspice run sets
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# Run every test, drc and lvs of the test cells, then sign-off, and fail when any fails
# Each step prints its wall time, for the CI budget in doc/budget.md
test:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j$(JOBS) all cases || exit 1; \
	echo "== time: netlists and layouts $$(( $$(date +%s) - start )) s"
	@status=0; \
	step() { local name=$$1 start=$$(date +%s); shift; "$$@" || status=1; \
	    echo "== time: $$name $$(( $$(date +%s) - start )) s"; }; \
	step tests bash tests/run.sh; \
	step proof $(MAKE) --no-print-directory proof; \
	step "signoff cases" signoff run signoff/cases.toml --only drc,lvs; \
	step "signoff cases_logic" signoff run signoff/cases_logic.toml --only logic; \
	step "signoff ocstrip" signoff run signoff/ocstrip.toml; \
	exit $$status

# Draw every cell of the kit's CDL under build/ladder and write reports/ladder.csv
ladder: tech/rules.tcl
	$(PYTHON) ladder/ladder.py $(if $(LADDER_WORKERS),--workers $(LADDER_WORKERS))

clean:
	rm -rf $(BUILD)

# Name the Python that the targets run, for .ci/run
python-path:
	@echo $(PYTHON)
