PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all install layouts rings rules signoff test clean

all: signoff

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e ".[test]"
	mkdir -p build && touch $@

layouts: install
	$(PYTHON) -m olicap.build --out build
	$(PYTHON) -m olicap.build --kit sg13g2 --out build/sg13g2

rings: layouts
	$(PYTHON) -m olicap.checks.rings build/gds/*.gds build/sg13g2/gds/*.gds

# LU.b and the wide-metal spaces on every SG13G2 cell, which the kit's deck leaves to a script
rules: layouts
	@status=0; for gds in build/sg13g2/gds/*.gds; do $(PYTHON) -m olicap.checks.sg13g2_rules $$gds || status=1; done; exit $$status

signoff: layouts rings rules
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: install
	$(PYTHON) -m pytest -q

clean:
	rm -rf build spec
