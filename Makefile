PYTHON ?= /usr/bin/python3
CONFIG := signoff/bantel.toml
NETLISTS := $(wildcard spice/*.spice)
TOP_NETS := vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest

.PHONY: all build sim test units signoff pending clean

all: build

build: build/stress/bantel.inc

build/stress/bantel.inc: tools/stress_probes.py $(NETLISTS)
	$(PYTHON) tools/stress_probes.py --top bantel --instance xdut --nets "$(TOP_NETS)" \
		--output $@ $(NETLISTS)

# the whole regulator at typical
sim: build
	signoff sim $(CONFIG) startup --corner tt

units:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: units signoff pending

clean:
	rm -rf build spec
