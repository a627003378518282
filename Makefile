# ---------------------------------------------------------------------------
# Makefile  esvio build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin

.PHONY: core test signoff views clean

# Virtual environment

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# Main job

core: $(VENV)/done
	$(BIN)/esvio build core

views: $(VENV)/done
	$(BIN)/esvio build core --update

# Tests and sign-off

test: core
	$(BIN)/pytest -q

signoff: core
	signoff run signoff/esvio.toml
	@echo "Pending (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

clean:
	rm -rf build
