CONFIG := signoff/reimon.toml
CORNER ?= typical
VENV := build/venv
PYTHON := $(VENV)/bin/python3
EXTRACTED := build/extracted/vco_core_merged.spice
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test check gds extracted layout-plot datasheet loop loop-logic ring pump preset divider pfdstart regulator lockwindow ripple pfdcp monitor model logic synth timing signoff loop-behavioural whole-loop self-test ratio-change flow logic-sources

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

setup: $(PYTHON)

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# benches that include vco_core simulate its merged extraction
ring regulator ripple pfdcp monitor model: $(PYTHON) $(EXTRACTED)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

pump preset divider pfdstart lockwindow: $(PYTHON)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the logic closed around its plant in Icarus; no corner bears on it
logic: $(PYTHON)
	signoff sim $(CONFIG) logic --corner typical

# generic synthesis of the logic, failing on any latch; the kit's cells are read as black boxes
# for the hand-placed clock gates
LOGIC_SOURCES := logic/synchronizer.sv logic/lock_detect.sv logic/monitor.sv logic/weight_divider.sv logic/clock_gate.sv logic/controller.sv logic/reimon_logic.sv
synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_liberty -lib $(SLOW_LIBERTY); read_slang $(LOGIC_SOURCES) --top reimon_logic; synth -top reimon_logic; check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; stat" 
	@echo "synthesis: no latches"

logic-sources:
	@echo $(LOGIC_SOURCES)

# the logic through the kit's OpenROAD flow, slow and fast corners, in build/flow
flow:
	flow/run.sh build/flow

# The logic mapped onto the kit's slow cells (1.08 V, 125 C) and timed against its SDC with a 5 % derate.
# There are no wires and no buffer trees, so the reset net's recovery is not meaningful here.
SLOW_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
timing:
	mkdir -p build/timing
	yosys -q -l build/timing/yosys.log -p "read_liberty -lib $(SLOW_LIBERTY); read_slang $(LOGIC_SOURCES) --top reimon_logic; synth -top reimon_logic -flatten; dfflibmap -liberty $(SLOW_LIBERTY); abc -liberty $(SLOW_LIBERTY) -D 20000; hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; check -assert; write_verilog -noattr -noexpr build/timing/reimon_logic.v"
	LIBERTY=$(SLOW_LIBERTY) NETLIST=build/timing/reimon_logic.v sta -exit logic/timing.tcl > build/timing/sta.log
	grep -E "^worst slack|^tns" build/timing/sta.log

# the two-run lock: settling run on the fitted oscillator, then ten cycles of the whole deck
loop: $(PYTHON) $(EXTRACTED)
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the loop bench with the settling run closed by the co-simulated logic beside its own runs, about
# an hour of CPU a corner more; never part of signoff run
loop-logic: $(PYTHON) $(EXTRACTED)
	REIMON_LOGIC_SETTLING=1 signoff sim $(CONFIG) loop --corner $(CORNER)

# the whole transistor loop from the preset, near an hour of CPU at typical
whole-loop: $(PYTHON) $(EXTRACTED)
	REIMON_WHOLE_LOOP=1 signoff sim $(CONFIG) loop --corner $(CORNER)

# one band of the self-test on transistors, counted at both control limits through the prescaler
# and the co-simulated monitor, over an hour of CPU at typical
self-test: $(PYTHON) $(EXTRACTED)
	REIMON_SELF_TEST=1 signoff sim $(CONFIG) monitor --corner $(CORNER)

# one ratio change with a band change on the whole transistor macro, beside the model's relock; about
# an hour of CPU at typical
ratio-change: $(PYTHON) $(EXTRACTED)
	REIMON_RATIO_CHANGE=1 signoff sim $(CONFIG) loop --corner $(CORNER)

signoff: $(PYTHON)
	signoff run $(CONFIG)

# the tests, then the whole sign-off of the drawn core and of the macro; open items must all be on signoff/pending
check: $(PYTHON) $(EXTRACTED)
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):" && cat signoff/pending
	signoff run signoff/vco_core.toml | tee build/signoff_vco_core.log
	tail -n 1 build/signoff_vco_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	signoff run $(CONFIG) | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

loop-behavioural: $(PYTHON)
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b $(CURDIR)/benches/loop_behavioural.sp > ngspice.log
	$(PYTHON) -m benches.lock_report build/behavioural/loop_behavioural.data

# the drawn oscillator core, by a Python with the klayout module or by KLayout itself
gds:
ifdef PYTHON_EXE
	$(PYTHON_EXE) layout/vco_core.py build/gds/vco_core.gds
else
	klayout -zz -r layout/vco_core.py -rd output=build/gds/vco_core.gds
endif

# Magic's netlist of the drawn core, one transistor a finger, with the fingers merged back into
# single-finger kit devices with m; the macro's benches simulate this netlist
extracted: $(EXTRACTED)

$(EXTRACTED): layout/vco_core.py layout/merge_fingers.py analog/vco_core.sp signoff/vco_core.toml
	$(MAKE) gds
	signoff extract signoff/vco_core.toml vco_core
	python3 layout/merge_fingers.py build/extracted/vco_core.spice $@ analog/vco_core.sp

# doc/datasheet.md from the sign-off outputs of RUN (a project tree where signoff run has finished) at COMMIT
RUN ?= .
datasheet: $(PYTHON)
	$(PYTHON) doc/datasheet.py $(RUN) $(if $(COMMIT),--commit $(COMMIT))

# plan view of the drawn core for the oscillator document
layout-plot: gds
	$(PYTHON_EXE) layout/plot.py build/gds/vco_core.gds doc/plots/vco_core_layout.png
