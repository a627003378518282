# ---------------------------------------------------------------------------
# Makefile  esvio build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin

.PHONY: core char test signoff check views block mixed clean

# Virtual environment

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# Main job

core: $(VENV)/done
	$(BIN)/esvio build core

CELL_CONFIGS = signoff/esvio.toml signoff/esvio_io.toml
CONFIGS      = $(CELL_CONFIGS) signoff/control.toml

CHAR_CONFIGS = $(foreach config,$(CELL_CONFIGS),--config $(config))

views: $(VENV)/done
	$(BIN)/esvio build core --update
	$(BIN)/esvio char $(CHAR_CONFIGS) --update
	$(BIN)/esvio build core --update

# Characterisation, every corner of both configurations in one set of runs

char: core
	$(BIN)/esvio char $(CHAR_CONFIGS)

# Demonstrator block

FLOW_MAKE = $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	WORK_HOME=$(CURDIR)/build/block NUM_CORES=$(shell nproc)

block: core
	$(BIN)/python -c 'from esvio.block import write_platform; write_platform()'
	$(FLOW_MAKE)
	$(BIN)/esvio check grid block
	$(BIN)/esvio check floorplan block

# Gating row at hv sf with lv ss, which signoff cannot set as a corner

mixed: core
	signoff extract signoff/control.toml
	$(BIN)/python benches/gating_mixed.py
	$(BIN)/python benches/gating_mixed.py --deck benches/gating_oe.sp --folder build/gating_mixed_oe

# Tests and sign-off

test: core
	$(BIN)/pytest -q

signoff: char
	$(MAKE) --no-print-directory check

check:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory mixed || status=1; \
	echo "Pending (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d'; exit $$status

clean:
	rm -rf build
