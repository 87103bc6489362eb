# ==============================================================================
# Makefile    raimatch build, main job and checks
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PRBS    := build/prbs/prbs7_2g.spice build/prbs/prbs7_1g.spice

.PHONY: all prbs test check clean

# main job
EYE_RUN := build/signoff/raimatch.sim.eye2g/spec/eye2g/tt
S11_RUN := build/signoff/raimatch.sim.s11/spec/s11/tt_speed_1.0

all: build/requirements.stamp prbs
	signoff sim signoff/raimatch.toml eye2g --corner tt
	signoff sim signoff/raimatch.toml s11 --corner tt --at speed=1
	mkdir -p build/plots
	$(PYTHON) tools/plot.py eye $(EYE_RUN) build/plots/eye2g_tt.png --rate 2e9 --title "2 Gb/s, tt, schematic"
	$(PYTHON) tools/plot.py s11 $(S11_RUN) build/plots/s11_tt.png --title "Sdd11, 2 Gb/s mode, tt, schematic"

# stimulus
prbs: $(PRBS)

build/prbs/prbs7_2g.spice: tools/prbs.py
	$(PYTHON) tools/prbs.py --rate 2e9 --out $@

build/prbs/prbs7_1g.spice: tools/prbs.py
	$(PYTHON) tools/prbs.py --rate 1e9 --out $@

# Python packages
build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# tests and sign-off
test: build/requirements.stamp
	$(PYTHON) -m pytest -q tests

check: build/requirements.stamp prbs test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
