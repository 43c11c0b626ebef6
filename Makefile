# Abbtrim: benches, tests and sign-off

SYSTEM_PYTHON ?= python3
PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml signoff/dev_%.toml,$(CONFIGS))

.PHONY: all setup frontend blocks test unit signoff pending converge dtbg plots clean

all: test

setup: .venv/ready

.venv/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv .venv
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# whole front end at tt
frontend: setup
	signoff sim signoff/abbtrim.toml frontend --corner tt

# block benches at tt, from a configuration made for the run
blocks: setup
	{ echo 'include = "signoff/abbtrim.limits.toml"'; \
	  echo '[library]'; \
	  echo 'cells = ["dtbg", "dtsec", "nonoverlap", "bootstrap_switch", "sign_comparator"]'; \
	  echo 'schematic = "spice/{cell}.spice"'; \
	  for bench in benches/blocks/*.sp; do \
	    printf '[[bench]]\nname = "%s"\ndeck = "%s"\n' $$(basename $$bench .sp) $$bench; \
	  done; } > signoff/dev_blocks.toml
	for bench in benches/blocks/*.sp; do \
	  signoff sim signoff/dev_blocks.toml $$(basename $$bench .sp) --corner tt || exit 1; \
	done

# every test: measurement tests, then sign-off of each configuration
test: setup
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory unit && \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	echo "total wall time: $$(( ($$(date +%s) - start) / 60 )) min"; \
	exit $$status

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; \
	for config in $(RUNS); do \
	  signoff run $$config || status=1; \
	done; \
	$(PYTHON) tools/cpu_report.py $(RUNS) || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# each bench at tt, normal and with half the reltol and time step
converge: setup
	for bench in trim hd3 skew frontend; do tools/converge.sh $$bench || exit 1; done

# datasheet plots from the last signoff run
plots: setup
	$(PYTHON) tools/plot_datasheet.py build/signoff/abbtrim/spec doc/plots

dtbg:
	python3 tools/gen_dtbg.py spice/dtbg.spice

clean:
	rm -rf build
