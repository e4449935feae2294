PYTHON ?= python3
# one thread per process: the workers already fill the cores
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
VENV := .venv
BIN := $(VENV)/bin
# python -m runs the package from this folder, so a patched copy of the project runs its own code
IMPEL := $(BIN)/python -m impel.cli

PDK := sky130A
CORNER := tt_025C_1v80
PROCESS := tt
TEMP := 25
VDD := 1.80
CELLS := cells.txt
LIBRARY := build/lib/impel_sky130_fd_sc_hd__$(CORNER).lib

.PHONY: all venv fit char lib check test signoff pending faults-check reports clean

all: lib

# ENVIRONMENT
STAMP := $(VENV)/.installed

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $(STAMP)

venv: $(STAMP)

# LIBRARY
fit: $(STAMP)
	$(IMPEL) fit --pdk $(PDK) --lib $(PROCESS) --temp $(TEMP) --vdd $(VDD) --netlist plain --cells $(CELLS)

char: fit
	$(IMPEL) char $(CELLS) -o build/lib --corner $(CORNER) --netlist plain $(foreach cell,$(ONLY),--only $(cell))

lib: char
	$(BIN)/python -m impel.liberty.merge --pending signoff/pending --config impel --corner $(PROCESS) \
		-o $(LIBRARY) $(foreach cell,$(shell grep -v '^#' $(CELLS)),build/lib/$(CORNER)/$(cell).lib)

# CHECKS
test: $(STAMP)
	$(BIN)/python -m pytest -q

signoff: lib
	signoff run signoff/impel.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test lib
	$(MAKE) --no-print-directory pending
	signoff run signoff/impel.toml

reports: lib
	$(BIN)/python -m impel.verify.firstcells --corner $(CORNER) -o reports/first-cells.md

clean:
	rm -rf build
