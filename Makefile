# ==============================================================================
#  Makefile    Build, simulate and sign off the Posta channel
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/posta.toml
TABLES  := build/tables

.PHONY: all tables sizing channel test unit signoff oppoint records crossings clean

all: sizing

# ------------------------------------------------------------------------------
#  Device tables and LNA sizing
# ------------------------------------------------------------------------------

$(TABLES)/.done: posta/tables.py
	$(PYTHON) -m posta.tables --out $(TABLES)
	touch $@

tables: $(TABLES)/.done

sizing: tables
	$(PYTHON) -m posta.sizing --tables $(TABLES)

# ------------------------------------------------------------------------------
#  Main job and tests
# ------------------------------------------------------------------------------

# whole channel at the typical corner
channel:
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

test: sizing unit signoff

# ------------------------------------------------------------------------------
#  Reports outside CI
# ------------------------------------------------------------------------------

oppoint:
	$(PYTHON) -m posta.oppoint --config $(CONFIG) --out build/oppoint

records:
	$(PYTHON) -m posta.records --out build/records

# every bench at every crossing of reports/crossings.toml, on 3 cores
crossings:
	$(PYTHON) -m posta.crossings --out build/crossings --jobs 3

clean:
	rm -rf build
