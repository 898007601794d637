PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
DESIGN := designs/linear_driver.toml
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS := 1

.PHONY: install build test size clean

$(BIN)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e '.[test]'
	touch $@

install: $(BIN)/.installed

build: $(BIN)/.installed
	$(BIN)/velum-sizer render $(DESIGN) build
	mkdir -p build/gds
	for cell in $$($(BIN)/velum-sizer cells --drawn); do \
	    klayout -zz -r layout/draw.py -rd design=$(DESIGN) -rd cell=$$cell -rd out=build/gds/$$cell.gds || exit 1; \
	done

# each step prints its wall time for the README's CI table
test: build
	start=$$(date +%s); $(BIN)/python -m pytest -q -rxX tests; status=$$?; \
	echo "make: pytest took $$(($$(date +%s) - start)) s"; exit $$status
	start=$$(date +%s); signoff run -v signoff/linear_driver.toml; status=$$?; \
	echo "make: signoff run took $$(($$(date +%s) - start)) s"; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status
	$(BIN)/velum-sizer time-tran $(DESIGN)

# the search writes its report into doc/ and leaves the design point as committed
WORKERS ?= 2
size: $(BIN)/.installed
	$(BIN)/velum-sizer size designs/linear_driver.search.toml --workers $(WORKERS) --report doc

clean:
	rm -rf build
