PYTHON ?= python3
CONFIG ?= signoff/ramp12.toml

.PHONY: all layout tables size test signoff pending clean

all: signoff

layout:
	$(PYTHON) -m pacro layout --out build/gds

tables:
	$(PYTHON) -m pacro tables

size:
	$(PYTHON) -m pacro size designs/ramp12/design.toml

test:
	$(PYTHON) -m pytest -q

signoff: layout size
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
