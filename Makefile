# ============================================================================
# Makefile  Build, main run and tests of the Vanbiq IP
# ============================================================================

VENV    ?= .venv
PYTHON  := $(VENV)/bin/python
COSIM   := build/cosim/vanbiq_ctl_cosim.so
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VLNGGEN := $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))
RTL     := rtl/vanbiq_ctl.sv rtl/vanbiq_ctl_cosim.sv

export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all whole test pytest signoff plots venv cosim clean

# ----------------------------------------------------------------------------
# Main job: calibration and filtering of the whole circuit at tt
# ----------------------------------------------------------------------------

all: whole

whole: venv cosim
	signoff sim signoff/vanbiq.toml whole --corner tt

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv cosim
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ----------------------------------------------------------------------------
# Datasheet plots, from the filter and whole runs at tt of the last sign-off
# ----------------------------------------------------------------------------

plots: venv
	$(PYTHON) doc/plots.py

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

cosim: $(COSIM)

# vlnggen takes the base name from the first .v argument, so the wrapper is linked under that name.
$(COSIM): $(RTL)
	@test -n "$(VLNGGEN)" || { echo "ngspice's vlnggen script is missing"; exit 1; }
	rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../rtl/vanbiq_ctl_cosim.sv build/cosim/vanbiq_ctl_cosim.v
	cd build/cosim && ngspice -b -- $(VLNGGEN) -sv vanbiq_ctl_cosim.v ../../rtl/vanbiq_ctl.sv > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen built no $@"; exit 1; }

clean:
	rm -rf build spec
