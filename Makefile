PYTHON ?= /usr/bin/python3
KLAYOUT ?= klayout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
CONFIG := signoff/bantel.toml
NETLISTS := $(wildcard spice/*.spice)
TOP_NETS := vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest

.PHONY: all build layout rules sim test units signoff pending records hints clean

all: build

CORE_NETLISTS := spice/ldo_core.spice spice/error_amp.spice spice/power_stage.spice

build: build/stress/bantel.inc layout build/extracted/ldo_core_merged.spice build/ctrl/ctrl_cosim.vvp

layout: build/gds/ldo_core.gds

build/gds/ldo_core.gds: layout/ldo_core.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -zz -rd OUT=$@ -r layout/ldo_core.py

# Magic's extraction, then one device for each set of parallel fingers
build/extracted/ldo_core.spice: build/gds/ldo_core.gds $(CORE_NETLISTS) signoff/ldo_core.toml
	signoff extract signoff/ldo_core.toml ldo_core

build/extracted/ldo_core_merged.spice: build/extracted/ldo_core.spice tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py $< $@

# latch-up ties, wide-line spacing and the vin and vout paths on the drawn core, measured by the
# project's own script; the paths carry the full load and the divider's 50 uA
PASS_CURRENT_MA := 5.05
rules: build/gds/ldo_core.gds
	$(LAYOUT_PYTHON) tools/kit_rules.py build/gds/ldo_core.gds ldo_core \
		--path vin --path vout --current $(PASS_CURRENT_MA)

# the committed picture of the layout
doc/ldo_core_layout.png: build/gds/ldo_core.gds layout/picture.py
	$(KLAYOUT) -zz -rd GDS=$< -rd PNG=$@ -r layout/picture.py

build/stress/bantel.inc: tools/stress_probes.py $(NETLISTS)
	$(PYTHON) tools/stress_probes.py --top bantel --instance xdut --nets "$(TOP_NETS)" \
		--output $@ $(NETLISTS)

# the test-mode controller as the stock flow's synthesis maps it onto the kit's standard cells
FLOW_HOME ?= /opt/orfs/flow
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_FLOW := $(abspath build/ctrl/flow)
CTRL_SYNTH := $(CTRL_FLOW)/results/ihp-sg13g2/bantel_ctrl/base/1_2_yosys.v
$(CTRL_SYNTH): rtl/bantel_ctrl.sv flow/config.mk flow/bantel_ctrl.sdc
	rm -rf $(CTRL_FLOW)
	mkdir -p $(CTRL_FLOW)/home
	HOME=$(CTRL_FLOW)/home $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) \
		WORK_HOME=$(CTRL_FLOW) FLOW_VARIANT=base synth > build/ctrl/synth.log 2>&1 \
		|| { tail -n 30 build/ctrl/synth.log; exit 1; }

build/ctrl/bantel_ctrl.v: $(CTRL_SYNTH)
	cp $< $@

build/ctrl/bantel_ctrl.json: build/ctrl/bantel_ctrl.v tools/ctrl_synth.tcl
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/ctrl/json.log -c tools/ctrl_synth.tcl

# the gate-level netlist in Icarus for the bypass benches' d_cosim instance; iverilog's notes on the
# cells' timing checks go to a log
build/ctrl/ctrl_cosim.vvp: build/ctrl/bantel_ctrl.v benches/ctrl_cosim.v
	iverilog -s ctrl_cosim -o $@ benches/ctrl_cosim.v build/ctrl/bantel_ctrl.v \
		$(STDCELLS)/verilog/sg13g2_stdcell.v $(STDCELLS)/verilog/sg13g2_udp.v 2> build/ctrl/iverilog.log \
		|| { cat build/ctrl/iverilog.log; exit 1; }

# the same netlist at transistor level, for runs by hand (doc/runs/controller-transistor-level.md)
build/ctrl/bantel_ctrl.spice: build/ctrl/bantel_ctrl.json tools/ctrl_spice.py
	$(PYTHON) tools/ctrl_spice.py build/ctrl/bantel_ctrl.json $(STDCELLS)/spice/sg13g2_stdcell.spice $@

# the benches' operating-point hints, regulating and in bypass, from settled runs at tt; committed
hints: build/extracted/ldo_core_merged.spice build/stress/bantel.inc
	$(PYTHON) tools/hints.py

# the whole regulator at typical
sim: build
	signoff sim $(CONFIG) startup --corner tt

# model records too long for CI: the model bench at every corner and temperature, the records
# from its parameters at tt, 27 C, and those parameters for the controller's bench
MODEL_RUN := build/model
records:
	rm -rf $(MODEL_RUN)
	for corner in tt slow fast; do \
		signoff sim $(CONFIG) model --corner $$corner --at temp=-40,27,105 --out $(MODEL_RUN)/$$corner || exit 1; \
	done
	$(PYTHON) tools/model_records.py $(MODEL_RUN)/tt/spec/model/tt_temp_27.0/parameters.sv doc/runs/model-records.md \
		--corners $(MODEL_RUN)/*/spec/model/*/parameters.sv --bench-parameters benches/ctrl_parameters.sv \
		--run "signoff sim of the model bench at every corner, -40, 27 and 105 C, extracted core, $$(date -u +%F)"

# datasheet curves at typical, run by hand and committed
PLOT_AT := --corner tt --at vdd=3.3 --at temp=27 --at cload=100p
.PHONY: plots
plots: build/stress/bantel.inc build/extracted/ldo_core_merged.spice
	test -x build/venv/bin/python || $(PYTHON) -m venv build/venv
	build/venv/bin/python -c 'import matplotlib' 2>/dev/null || build/venv/bin/pip install matplotlib==3.11.2
	signoff sim $(CONFIG) dc --corner tt --samples 0 --at temp=27 --out build/plots/dc
	signoff sim $(CONFIG) ac_loop $(PLOT_AT) --at iload=10u --out build/plots/ac_loop_10u
	signoff sim $(CONFIG) ac_loop $(PLOT_AT) --at iload=1m --at supply_sweep=1 --out build/plots/ac_loop_1m
	signoff sim $(CONFIG) ac_loop $(PLOT_AT) --at iload=5m --out build/plots/ac_loop_5m
	signoff sim $(CONFIG) psrr $(PLOT_AT) --out build/plots/psrr
	signoff sim $(CONFIG) load_step $(PLOT_AT) --out build/plots/load_step
	signoff sim $(CONFIG) startup $(PLOT_AT) --at iload=1m --at bgos=0 --out build/plots/startup
	build/venv/bin/python tools/plots.py build/plots doc/plots

units:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: build
	signoff run signoff/ldo_core.toml
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: units rules signoff pending

clean:
	rm -rf build spec
