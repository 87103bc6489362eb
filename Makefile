# ==============================================================================
# Makefile    raimatch build, main job and checks
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PRBS    := build/prbs/prbs7_2g.spice build/prbs/prbs7_1g.spice

.PHONY: all prbs test check clean

# main job
all: prbs
	signoff sim signoff/raimatch.toml eye2g --corner tt
	signoff sim signoff/raimatch.toml s11 --corner tt

# stimulus
prbs: $(PRBS)

build/prbs/prbs7_2g.spice: tools/prbs.py
	$(PYTHON) tools/prbs.py --rate 2e9 --out $@

build/prbs/prbs7_1g.spice: tools/prbs.py
	$(PYTHON) tools/prbs.py --rate 1e9 --out $@

# tests and sign-off
test:
	$(PYTHON) -m pytest -q tests

check: prbs test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
