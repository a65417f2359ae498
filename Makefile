# =============================================================================
# Makefile : set-up, main study and tests
# =============================================================================
PYTHON     ?= python3.11
VENV       := .venv
BIN        := $(VENV)/bin
TT_CORNERS := tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80

.PHONY: study chain ring liberty liberty-corners extracted liberty-extracted test setup clean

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

# chain benches at the three tt corners, into reports/chain.md
chain: setup
	$(BIN)/asqcrit chain

# Liberty at the three tt corners, then the ring by OpenSTA and ngspice at each, into reports/ring.md
ring: setup
	$(BIN)/asqcrit liberty --corners $(TT_CORNERS) --out build/lib --pending signoff/pending
	$(BIN)/asqcrit ring --corners $(TT_CORNERS) --libraries build/lib --out reports/ring.md

# Liberty of the six lpflow cells and the stage at tt_025C_1v80, into build/lib
liberty: setup
	$(BIN)/asqcrit liberty --corners tt_025C_1v80 --out build/lib --pending signoff/pending

# Liberty of clkinvkapwr_8 and isobufsrc_4 at ss_100C_1v60, the corner sample of CI, into build/lib_corners
liberty-corners: setup
	$(BIN)/asqcrit liberty --corners ss_100C_1v60 --cells clkinvkapwr_8 isobufsrc_4 \
	    --out build/lib_corners --pending signoff/pending

# Magic extraction of the six lpflow cells' layouts, into build/extracted
extracted:
	signoff extract signoff/lpflow_extracted.toml --out build/extract --to build/extracted

# Liberty of the six lpflow cells from their extracted netlists, into build/lib_extracted
liberty-extracted: setup extracted
	$(BIN)/asqcrit liberty --corners tt_025C_1v80 --extracted build/extracted --out build/lib_extracted \
	    --pending signoff/pending

# unit and bench tests
test: setup
	$(BIN)/pytest

clean:
	rm -rf build
