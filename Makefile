PYTHON ?= python3
CONFIG ?= signoff/ramp12.toml

.PHONY: all layout tables size $(addprefix size-,$(DESIGNS)) test signoff predict pending clean

all: signoff

# the cells are drawn from build/ramp12/sizing.json and the cell description build/ramp12/cells.json, so size comes first
layout:
	$(PYTHON) -m pacro layout --out build/gds

tables:
	$(PYTHON) -m pacro tables

# ramp10 and slow10 are the project's second and third designs of their own; they are sized and drawn in
# xschem, not laid out. `make -j3 size` sizes the three at once, each into its own build/NAME
DESIGNS = ramp12 ramp10 slow10

size: $(addprefix size-,$(DESIGNS))

size-%:
	$(PYTHON) -m pacro size designs/$*/design.toml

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
