# =============================================================================
# Makefile : set-up, main study and tests
# =============================================================================
PYTHON ?= python3.11
VENV   := .venv
BIN    := $(VENV)/bin

.PHONY: study test setup clean

# virtual environment
$(BIN)/asqcrit: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

setup: $(BIN)/asqcrit

# main study on the embedded default: local pool, the three tt corners
study: setup
	$(BIN)/asqcrit study

# unit and bench tests
test: setup
	$(BIN)/pytest

clean:
	rm -rf build
