PYTHON ?= python3
CONFIG ?= signoff/ramp12.toml

.PHONY: all layout tables test signoff pending clean

all: signoff

layout:
	$(PYTHON) -m pacro layout --out build/gds

tables:
	$(PYTHON) -m pacro tables

test:
	$(PYTHON) -m pytest -q

signoff: layout
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
