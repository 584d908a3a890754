PYTHON ?= /usr/bin/python3
KLAYOUT ?= klayout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
CONFIG := signoff/bantel.toml
NETLISTS := $(wildcard spice/*.spice)
TOP_NETS := vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest

.PHONY: all build layout rules sim test units signoff pending clean

all: build

CORE_NETLISTS := spice/ldo_core.spice spice/error_amp.spice spice/power_stage.spice

build: build/stress/bantel.inc layout build/extracted/ldo_core_merged.spice

layout: build/gds/ldo_core.gds

build/gds/ldo_core.gds: layout/ldo_core.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -zz -rd OUT=$@ -r layout/ldo_core.py

# Magic's extraction, then one device for each set of parallel fingers
build/extracted/ldo_core.spice: build/gds/ldo_core.gds $(CORE_NETLISTS) signoff/ldo_core.toml
	signoff extract signoff/ldo_core.toml ldo_core

build/extracted/ldo_core_merged.spice: build/extracted/ldo_core.spice tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py $< $@

# latch-up ties and wide-line spacing on the drawn core, measured by the project's own script
rules: build/gds/ldo_core.gds
	$(LAYOUT_PYTHON) tools/kit_rules.py build/gds/ldo_core.gds ldo_core

# the committed picture of the layout
doc/ldo_core_layout.png: build/gds/ldo_core.gds layout/picture.py
	$(KLAYOUT) -zz -rd GDS=$< -rd PNG=$@ -r layout/picture.py

build/stress/bantel.inc: tools/stress_probes.py $(NETLISTS)
	$(PYTHON) tools/stress_probes.py --top bantel --instance xdut --nets "$(TOP_NETS)" \
		--output $@ $(NETLISTS)

# the whole regulator at typical
sim: build
	signoff sim $(CONFIG) startup --corner tt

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
