PYTHON ?= python3
CONFIG ?= signoff/ramp12.toml

.PHONY: all layout test signoff pending clean

all: signoff

layout:
	$(PYTHON) -m pacro layout --out build/gds

test:
	$(PYTHON) -m pytest -q

signoff: layout
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
