# priclasse: benches, tests and sign-off
CONFIG := signoff/priclasse.toml
CORNER ?= tt
BENCH ?= envelope

.PHONY: setup envelope sim test signoff step-halving crossings rc-check layout model core-png plots datasheet-tables logic flow logic-netlist decoder-netlist ci clean

setup:
	.ci/setup

# main job: the envelope bench at typical, one run without mismatch samples
SAMPLES ?= 0

envelope: setup layout model
	signoff sim $(CONFIG) envelope --corner $(CORNER) --samples 0

sim: setup layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

test: setup
	tclsh tests/all.tcl

signoff: setup layout model logic-netlist
	signoff run $(CONFIG)

# envelope at 2 ps and 1 ps maximum step, typical
step-halving: setup
	tclsh scripts/step_halving.tcl --config $(CONFIG) --corner $(CORNER)

# the crossings outside the sign-off corners, once, outside CI
crossings: setup
	tclsh scripts/crossings.tcl --config $(CONFIG) \
	    --run "run of $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)"

# envelope at tt and ff_cold with the drawn core's wire resistance against
# capacitance only, four runs at once, outside CI
rc-check: setup layout model
	tclsh scripts/rc_check.tcl

# drawn core, into build/layout (.mag) and build/gds
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	rm -rf build/layout build/gds && mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl </dev/null
	tclsh layout/resistor_layers.tcl build/gds/gate_control_core.gds
	test -s build/gds/switch_pair.gds && test -s build/gds/gate_control_core.gds

# envelope model for the model bench
model: build/osdi/envelope.osdi

build/osdi/envelope.osdi: model/envelope.va
	mkdir -p build/osdi
	openvaf model/envelope.va -o build/osdi/envelope.osdi

# test decoder: Icarus benches of the RTL, then the stock flow into build/flow,
# which also writes build/flow/test_decoder.spice
logic: setup
	tclsh scripts/logic.tcl

flow: setup
	tclsh flow/run.tcl

# the same benches on the flow's final netlist
logic-netlist: flow
	tclsh scripts/logic.tcl --design build/flow/results/ihp-sg13g2/test_decoder/base/6_final.v

# the flow's netlist as the committed cell
decoder-netlist: flow
	cp build/flow/test_decoder.spice cells/test_decoder.spice

# picture of the drawn core for doc/layout.rst, outside CI
PYTHON_EXE ?= python3

core-png: layout
	$(PYTHON_EXE) layout/core_png.py doc/core.png build/gds/gate_control_core.gds build/gds/switch_pair.gds

# datasheet plots and tables from the run folders of a whole signoff run
RUN_DIR ?= build/signoff/priclasse/spec

plots: setup
	tclsh scripts/plots.tcl --run $(RUN_DIR) --out doc

# RUN_NAME names the run in the tables, e.g. "CI run of 2026-12-23 on a clean clone of commit 60a0d85"
datasheet-tables: setup
	tclsh scripts/datasheet_tables.tcl --run $(RUN_DIR) --name "$(RUN_NAME)" --doc doc/datasheet.rst

ci:
	.ci/run

clean:
	rm -rf build
