# Abbtrim: benches, tests and sign-off

SYSTEM_PYTHON ?= python3
PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml signoff/dev_%.toml,$(CONFIGS))

# prints the CPU time of a recipe's shell and of every process it waited for
cpu_times = echo "CPU time of $(1), this shell then every process it waited for (user, system):"; times

.PHONY: all setup frontend model detector reset flow blocks crossed sensitivity test unit signoff pending converge dtbg layout merged layout-plot plots clean

all: test

setup: .venv/ready

.venv/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv .venv
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# whole front end at tt
frontend: setup merged
	signoff sim signoff/abbtrim.toml frontend --corner tt

# calibration loop: block simulations at tt, then the model's records
model: setup merged
	signoff sim signoff/abbtrim.toml model --corner tt

# detector logic: self-checking bench in Verilator, reset test in Icarus
detector:
	benches/detector/run.sh build/detector

reset:
	benches/reset/run.sh build/reset

# detector through the stock OpenROAD flow on sky130_fd_sc_hd, timed at slow and fast
flow: setup
	flow/run.sh build/flow

BLOCK_CORNERS ?= tt ss ff

# block benches at each corner, from a configuration made for the run
blocks: setup
	$(MAKE) --no-print-directory signoff/dev_blocks.toml
	for corner in $(BLOCK_CORNERS); do \
	  for bench in benches/blocks/*.sp; do \
	    signoff sim signoff/dev_blocks.toml $$(basename $$bench .sp) --corner $$corner \
	      --out build/blocks/$$(basename $$bench .sp)_$$corner || exit 1; \
	  done; \
	done

# block benches where the ranges cross: slow transistors with low resistors and
# capacitors, hot, at the low supply; fast ones with high resistors and capacitors,
# cold, at the high supply
crossed: setup
	$(MAKE) --no-print-directory blocks BLOCK_CORNERS="slow_hot fast_cold"

.PHONY: signoff/dev_blocks.toml
signoff/dev_blocks.toml:
	{ echo 'include = "signoff/abbtrim.limits.toml"'; \
	  echo '[library]'; \
	  echo 'cells = ["dtbg", "dtsec", "nonoverlap", "bootstrap_switch", "sign_comparator"]'; \
	  echo 'schematic = "spice/{cell}.spice"'; \
	  printf '[[corner]]\nname = "slow_hot"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\nres = "low"\ncap = "low"\n'; \
	  printf '[[corner]]\nname = "fast_cold"\nprocess = "ff"\nvdd = 1.98\ntemp = -40\nres = "high"\ncap = "high"\n'; \
	  for bench in benches/blocks/*.sp; do \
	    printf '[[bench]]\nname = "%s"\ndeck = "%s"\n' $$(basename $$bench .sp) $$bench; \
	  done; } > $@

# skew sensitivity to one device at a time, at tt
sensitivity: setup
	{ echo 'include = "signoff/abbtrim.limits.toml"'; \
	  sed -n '/^\[library\]/,/^schematic/p' signoff/abbtrim.toml; \
	  printf '[[bench]]\nname = "sensitivity"\ncommand = "$(PYTHON) tools/sensitivity.py"\n'; \
	  printf 'cell = ["dtbg", "dtsec", "dtsec_pair", "nonoverlap", "bootstrap_switch", "sign_comparator"]\n'; \
	  printf 'minutes = 120\n'; } > signoff/dev_sensitivity.toml
	signoff sim signoff/dev_sensitivity.toml sensitivity --corner tt --samples 0 \
	  --out build/sensitivity

# every test: measurement tests, then sign-off of each configuration
test: setup
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory unit && \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	echo "total wall time: $$(( ($$(date +%s) - start) / 60 )) min"; \
	$(call cpu_times,the whole run); \
	exit $$status

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup merged
	@status=0; \
	for config in $(RUNS); do \
	  bash -c 'signoff run "$$1"; s=$$?; $(call cpu_times,signoff run $$1); exit $$s' run $$config || status=1; \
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

# trim core layout in Magic, one GDS per drawn cell in build/layout
layout:
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/trimcore.tcl < /dev/null && \
	{ $(call cpu_times,the trim core's drawing); }

# The trim core's extracted netlists with parallel fingers and copies merged,
# which the configurations simulate in place of Magic's flat netlist. Magic's
# own comes from a configuration without the extracted key, because signoff
# extract hands back the given netlist where there is one.
TRIMCORE_CELLS := dtbg dtsec_pair nonoverlap
merged: setup layout
	mkdir -p build/merged
	{ echo 'include = "signoff/trimcore.limits.toml"'; \
	  echo '[library]'; \
	  echo 'cells = [$(foreach cell,$(TRIMCORE_CELLS),"$(cell)",)]'; \
	  echo 'layout = "build/layout/{cell}.gds"'; \
	  echo 'schematic = "spice/{cell}.spice"'; \
	  echo 'parasitics = "c"'; \
	  printf '[[cell]]\nname = "dtsec"\nlayout = ""\n'; } > build/merged/extract.toml
	@signoff extract build/merged/extract.toml || exit 1; \
	for cell in $(TRIMCORE_CELLS); do \
	  $(PYTHON) tools/merge_parallel.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done; \
	$(call cpu_times,the trim core's extraction and merge)

# picture of the drawn trim core
layout-plot: layout
	klayout -zz -r tools/plot_layout.py -rd gds=build/layout -rd out=doc/plots/trimcore_layout.png

clean:
	rm -rf build
