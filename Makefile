# HULDO build: schematics, netlists and the calibration logic

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CORE_PARTS := ea trim_dac spike_under spike_over
LEAVES := huldo_core pass divider comparator fbswitch tgate pullup bias
CELLS := $(CORE_PARTS) $(LEAVES)

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists schematics check-schematics logic layout layout-plot venv startup datasheet-plots extraction-table clean
all: netlists logic layout model venv

# every cell, so that block benches can include a core part on its own
netlists: $(CELLS:%=build/%.spice)

# schematics are typed out from the cell descriptions and committed
schematics: $(patsubst %,xschem/%.sch,$(CORE_PARTS) $(LEAVES))

xschem/huldo_core.sch: $(CORE_PARTS:%=xschem/%.sch)
xschem/%.sch: cells/%.cir tools/mksch.py
	python3 tools/mksch.py $< xschem

check-schematics:
	@rm -rf build/regen && mkdir -p build/regen && cp xschem/*.sym build/regen/
	@for cell in $(CORE_PARTS) $(filter-out huldo_core,$(LEAVES)) huldo_core; do \
	  python3 tools/mksch.py cells/$$cell.cir build/regen || exit 1; \
	  cmp -s build/regen/$$cell.sch xschem/$$cell.sch || { echo "xschem/$$cell.sch is stale: run make schematics"; exit 1; }; \
	  cmp -s build/regen/$$cell.sym xschem/$$cell.sym || { echo "xschem/$$cell.sym is stale: run make schematics"; exit 1; }; \
	done; echo "schematics match their descriptions"

build/huldo_core.spice: $(CORE_PARTS:%=xschem/%.sch)
build/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the drawn blocks: Magic runs each hand-written script, which writes build/layout/CELL.gds (and .mag);
# layout/primitives.tcl holds the drawing primitives that the scripts share
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := huldo_core pass divider comparator
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	@mkdir -p build/layout && rm -f $@ build/layout/$*.mag
	$(MAGIC) $< > build/layout/$*.log 2>&1 </dev/null || { tail -20 build/layout/$*.log; exit 1; }
	@! grep -q "^Error" build/layout/$*.log || { grep "^Error" build/layout/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no $@"; exit 1; }

# doc/layout.png (the core) and doc/layout_CELL.png (each other drawn block), committed; remake after a layout change
layout-plot: layout
	klayout -zz -r tools/plot_layout.py -rd gds=build/layout/huldo_core.gds -rd png=doc/layout.png
	@for cell in $(filter-out huldo_core,$(DRAWN)); do \
	  klayout -zz -r tools/plot_layout.py -rd gds=build/layout/$$cell.gds -rd png=doc/layout_$$cell.png || exit 1; \
	done

# the main job: start-up of the whole regulator at typical, plotted in build/plots/startup_tt.png
startup: all
	signoff sim signoff/huldo.toml startup --corner tt --samples 0 -j 1
	@mkdir -p build/plots
	$(VENV_PYTHON) tools/plot_startup.py build/signoff/huldo.sim.startup/spec/startup/tt build/plots/startup_tt.png \
	  "start-up at tt, extracted blocks (signoff sim startup)"

# the Python packages of the model fit, the tests and the plot scripts, pinned, in a folder of their own
VENV_PYTHON := build/venv/bin/python
venv: build/venv/installed
build/venv/installed: tools/requirements.txt
	@rm -rf build/venv
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r tools/requirements.txt
	@touch $@

# the datasheet's curves and results table (committed in doc/), from a whole sign-off run of
# signoff/huldo.toml; RUN names that run in each title, for example RUN="CI run of 1234abc"
SPEC ?= build/signoff/huldo/spec
datasheet-plots: venv
	@test -n "$(RUN)" || { echo 'name the run: make datasheet-plots RUN="CI run of COMMIT"'; exit 1; }
	$(VENV_PYTHON) tools/plot_datasheet.py $(SPEC) doc --run "$(RUN)"
	$(VENV_PYTHON) tools/datasheet_table.py $(SPEC)/values.csv doc/results_table.rst --run "$(RUN)"

# doc/extraction_table.rst (committed): every row of signoff/huldo.toml in a run with the blocks as schematics
# (BEFORE, its spec/values.csv, named BEFORE_RUN) beside the run in SPEC (named RUN), with the change
extraction-table:
	@test -n "$(BEFORE)" && test -n "$(BEFORE_RUN)" && test -n "$(RUN)" || { echo 'give BEFORE=values.csv BEFORE_RUN="CI run of C1" RUN="CI run of C2"'; exit 1; }
	python3 tools/extraction_table.py $(BEFORE) $(SPEC)/values.csv signoff/huldo.toml doc/extraction_table.rst \
	  --before-run "$(BEFORE_RUN)" --after-run "$(RUN)"

logic: build/huldo_cal_cosim.vvp

build/huldo_cal_cosim.vvp: rtl/huldo_cal.sv rtl/huldo_cal_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

clean:
	rm -rf build

# Runs asked for by the design review, outside CI; their results are recorded in doc/design_review.rst
# and doc/design_notes.rst. Each signoff sim call empties and refills its own build/signoff folder.
CORNERS := tt,ss_cold,ff_hot
CROSSINGS := ss_cold,ss_cold_passives_low,ss_hot_1v6,ff_hot_1v6,ff_hot_passives_high
BLOCK_BENCHES := comparator fbswitch leakage reducer cosim
REGULATOR_BENCHES := untrimmed load_step loop psrr noise startup

.PHONY: review-runs review-crossings review-bound review-margins review-mismatch review-loads review-loop-mismatch trim-record
review-runs: all
	signoff sim signoff/huldo.toml reducer comparator fbswitch --corner $(CORNERS) -j 3
	signoff sim signoff/huldo.toml startup_gap startup_late --corner tt -j 2

review-crossings: all
	signoff sim review/crossings.toml $(BLOCK_BENCHES) $(REGULATOR_BENCHES) --corner $(CROSSINGS) --samples 0 -j 6

# Ideal bound of the reducers: both replaced by the behavioural element of review/bound/spike_ideal.spice,
# every other cell on transistors. BOUND_AT sets the element's parameters, for example
# BOUND_AT="tau_first=4n,tau_second=2n". Both runs go ahead, since the undershoot row always misses.
comma := ,
BOUND_SET := $(foreach setting,$(subst $(comma), ,$(BOUND_AT)),--at $(setting))
review-bound: all
	signoff sim review/bound.toml load_step loop psrr --corner $(CORNERS) --samples 0 -j 3 $(BOUND_SET); \
	status=$$?; \
	signoff sim review/bound.toml load_step --corner $(CORNERS) --samples 0 -j 3 --at step_current=1m,3m $(BOUND_SET) \
	  --out build/signoff/bound.small_steps || status=1; \
	exit $$status

review-margins: all
	signoff sim review/margins.toml slope_margin --corner $(CORNERS) --at iload=0,0.001,0.01 -j 6

review-mismatch: all
	signoff sim signoff/huldo.toml untrimmed startup --corner tt --samples 200 -j 6

# The loop under a current sink at every load from 0 to 10 mA, at each process corner with both ends of
# temperature and supply (review/loads.toml)
review-loads: all
	signoff sim review/loads.toml loop_sink --samples 0 -j 6

# 120 mismatch samples of the loop at 1.5 mA, ss, -40 C, 2.0 V, where it keeps least margin (CI runs 20)
review-loop-mismatch: all
	signoff sim signoff/huldo.toml loop_sink --corner ss_cold --samples 120 -j 6

# Trim over 10,000 dies on the logic bench's behavioural amplifier and comparator: at the offset sigma of
# the 200-sample transistor run (0.66 mV at the input) and at four times it, to reach the range's ends
TRIM_RECORD := build/logic_record/huldo_cal_trim_record.vvp
trim-record: rtl/huldo_cal.sv benches/logic/huldo_cal_analog.sv benches/logic/huldo_cal_trim_record.sv
	@mkdir -p build/logic_record
	iverilog -g2012 -o $(TRIM_RECORD) -s huldo_cal_trim_record $^
	vvp -n $(TRIM_RECORD) +sigma_mv=0.66 +dies=10000 +seed=7 | tee build/logic_record/sigma_0p66.log
	vvp -n $(TRIM_RECORD) +sigma_mv=2.64 +dies=10000 +seed=8 | tee build/logic_record/sigma_2p64.log
# Loop model: the Verilog-A source compiled for ngspice, and its records too long for CI
.PHONY: model model-records
model: build/huldo_loop.osdi

build/huldo_loop.osdi: model/huldo_loop.va
	@mkdir -p build
	openvaf $< -o $@

model-records: all
	rm -rf build/model-records
	$(VENV_PYTHON) model/records.py build/model-records
