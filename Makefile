# fatchop: chopper-stabilized bridge readout channel on IHP SG13G2
CONFIG = signoff/fatchop.toml
CORE_CONFIG = signoff/fatchop_core.toml
SWEEPS = sweeps/fatchop_sweeps.toml
RTL = rtl/fc_ctrl.sv rtl/fc_ctrl_cosim.sv
CORES := $(shell nproc)
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CROSSINGS = slow_high_supply,fast_low_supply,sf_cold,fs_hot,ss_fast_passives,ff_slow_passives

.PHONY: test pytest signoff demo rtl layout rules logic flow static crossings sequencing stops ctrl_edges records notch_sweeps plots

test: pytest rules signoff

rtl: build/fc_ctrl.vvp

build/fc_ctrl.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

# the controller's self-checking bench and reset test in Icarus, on the RTL and on the gates
# of analog/fc_ctrl.spice
logic:
	python3 scripts/logic_bench.py --out build/logic

# fc_ctrl through the kit's ORFS flow into build/flow, which ends with build/flow/fc_ctrl.spice
flow: build/flow/fc_ctrl.spice

build/flow/fc_ctrl.spice: rtl/fc_ctrl.sv $(wildcard flow/*) scripts/flow.sh scripts/ctrl_netlist.py
	scripts/flow.sh build/flow

# fc_core drawn from the kit's PCells; the GDS stays under build/
layout: build/gds/fc_core.gds

# Each run gets its own TMPDIR: the kit's PCell library writes its preprocessed code to the
# temporary folder under fixed names, so two runs at once (the planted faults) clash there.
build/gds/fc_core.gds: layout/fc_core.py
	mkdir -p build/gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) \
	klayout -zz -rd out=$@ -r layout/fc_core.py; status=$$?; rm -rf $$tmp; exit $$status

# LU.b and the wide-line spacing, measured on the drawn core by the project's own script
rules: layout
	python3 scripts/kit_rules.py build/gds/fc_core.gds

pytest:
	python3 -m pytest -q tests

# the whole sign-off, the drawn core alone first and then the channel with the core extracted;
# only SIGNOFF PASS is signed off, and signoff/pending lists what is open
signoff: rtl layout flow
	signoff run $(CORE_CONFIG); core=$$?; \
	signoff run $(CONFIG); status=$$?; \
	echo "---- signoff/pending (open items) ----"; cat signoff/pending; \
	[ $$core -eq 0 ] && exit $$status || exit $$core

# function, nominal offset, supply and wake at tt in one call; the rows' states are printed,
# and the target fails only when a figure could not be measured
demo: rtl layout
	signoff sim $(CONFIG) function offset supply wake --corner tt --samples 0 -j $(CORES) --out build/demo; \
	python3 scripts/demo_figures.py build/demo function offset supply wake

# the datasheet's plots (doc/*.png) from the last sign-off's run folders and the model's records,
# each made first where it is missing; matplotlib is installed here, as nothing else needs it
plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	[ -d build/signoff/fatchop/spec ] || $(MAKE) signoff
	[ -d build/records ] || $(MAKE) records
	python3 scripts/datasheet_plots.py

# outside CI: the held-phase split of the offset over the offset row's seeds
static: rtl layout
	signoff sim $(SWEEPS) static --corner tt,slow,fast --samples 20 -j $(CORES) --out build/static

# outside CI: the model's records, its gain over VD at three common modes and corners, and the
# tester's terms over the offset row's seeds, as CSV files in build/records
records: static
	signoff sim $(SWEEPS) model_records --corner tt,slow,fast -j $(CORES) --out build/model_records
	python3 -m model.records offset build/static build/records

# outside CI: each block's shortest bench at the crossings of the specification's ranges
crossings: rtl layout
	signoff sim $(SWEEPS) ls_timing startup stability --corner $(CROSSINGS) -j $(CORES) --out build/crossings; \
	signoff sim $(SWEEPS) static --corner $(CROSSINGS) --samples 4 -j $(CORES) --out build/crossings_static

# outside CI: the notch mode's rows at the crossings (four seeds of the offset run), fc_notch alone,
# and OUTN into a converter that resets its input once a period; recorded in doc/sweeps.md
notch_sweeps: rtl layout
	signoff sim $(SWEEPS) notch_wake stability_notch stability_priming --corner $(CROSSINGS) -j $(CORES) --out build/notch_crossings; \
	signoff sim $(SWEEPS) notch --corner $(CROSSINGS) --samples 4 -j $(CORES) --out build/notch_crossings_seeds; \
	signoff sim $(SWEEPS) notch_alone notch_reset_adc stability_priming --corner tt,slow,fast -j $(CORES) --out build/notch_alone

# outside CI: VDD first, VDL removed, EN toggled, test mode entered and left
sequencing: rtl layout
	signoff sim $(SWEEPS) sequencing --corner slow,fast -j $(CORES) --out build/sequencing

# outside CI: the standard-cell controller's delay from CLK to each edge of PH_L, and its duty error
ctrl_edges:
	signoff sim $(SWEEPS) ctrl_edges --corner tt,slow,fast -j $(CORES) --out build/ctrl_edges

# outside CI: the decks that reproduce runs stopping in ngspice
stops: layout
	signoff sim $(SWEEPS) flipflop_edge flipflop_fast_edge inverter_edge supply_ramp --corner slow --samples 16 -j $(CORES) --out build/stops
