PYTHON ?= python3

.PHONY: all tables test clean

all: tables

tables:
	$(PYTHON) scripts/tables.py --temp 27
	$(PYTHON) scripts/tables.py --temp -40
	$(PYTHON) scripts/tables.py --temp 125

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
