PYTHON ?= python3
CONFIG ?= signoff/ramp12.toml

.PHONY: all layout tables size test signoff predict pending clean

all: signoff

# the cells are drawn from build/ramp12/sizing.json and the cell description build/ramp12/cells.json, so size comes first
layout:
	$(PYTHON) -m pacro layout --out build/gds

tables:
	$(PYTHON) -m pacro tables

# ramp10 is the project's second design of its own; it is sized and drawn in xschem, not laid out
size:
	$(PYTHON) -m pacro size designs/ramp12/design.toml
	$(PYTHON) -m pacro size designs/ramp10/design.toml

test:
	$(PYTHON) -m pytest -q

signoff: size
	$(MAKE) layout
	signoff run $(CONFIG)

predict:
	$(PYTHON) -m pacro predict --check

pending:
	@cat signoff/pending

clean:
	rm -rf build
