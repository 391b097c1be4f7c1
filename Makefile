PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all install layouts rings signoff test clean

all: signoff

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e ".[test]"
	mkdir -p build && touch $@

layouts: install
	$(PYTHON) -m olicap.build --out build

rings: layouts
	$(PYTHON) -m olicap.checks.rings build/gds/*.gds

signoff: layouts rings
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: install
	$(PYTHON) -m pytest -q

clean:
	rm -rf build spec
