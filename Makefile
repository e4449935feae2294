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

.PHONY: all venv fit char lib check test verify verify-cells signoff pending reports verify-report bench clean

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

verify: lib
	$(MAKE) --no-print-directory verify-cells

# Every cell is verified, also one that misses, before the step fails.
verify-cells:
	@failed=""; \
	for cell in $$(grep -v '^#' $(CELLS)); do \
		$(IMPEL) verify $$cell --spice --corner $(CORNER) --pending signoff/pending || failed="$$failed $$cell"; \
	done; \
	if [ -n "$$failed" ]; then echo "impel verify: an arc misses in$$failed"; exit 1; fi

signoff: lib
	signoff run signoff/impel.toml

pending:
	$(BIN)/python -m impel.pending signoff/pending

check: test lib
	$(MAKE) --no-print-directory pending
	$(MAKE) --no-print-directory verify-cells
	signoff run signoff/impel.toml

# REPORTS
reports: lib verify-report
	$(BIN)/python -m impel.verify.firstcells --corner $(CORNER) -o reports/first-cells.md

verify-report: verify
	$(BIN)/python -m impel.verify.report --corner $(CORNER) --cells $(CELLS) -o reports/verify-tt.md

bench: fit
	$(BIN)/python -m impel.bench --corner $(CORNER) --cells $(CELLS) -o reports/performance.md

clean:
	rm -rf build
