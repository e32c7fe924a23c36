# udal build and test

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
UDAL = $(PYTHON) -m udal.cli
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
# Run the sources of this tree, also in signoff's fault copies
export PYTHONPATH := $(CURDIR)/src

.PHONY: all library views check pytest signoff test clean

all: library

# Build every view of every cell into build/, then the area report
library:
	$(UDAL) build
	$(PYTHON) -m udal.comparison --out build/doc/kit_comparison.md

# Copy the built views and the area report over the committed ones
views: library
	$(UDAL) views
	cp build/doc/kit_comparison.md doc/kit_comparison.md

check:
	$(UDAL) check

pytest:
	$(PYTHON) -m pytest -q

# Sign off what was just built, then list what is still open
signoff: library
	@status=0; $(SIGNOFF) run signoff/udal.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
