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
EXTRACTED_CELLS := cells_extracted.txt
EXTRACTED_LIBRARY := build/lib/impel_sky130_fd_sc_hd__$(CORNER)_extracted.lib

.PHONY: all venv fit char char-only char-leakage lib merge check test verify verify-cells verify-leakage signoff pending \
	reports verify-report leakage-report compare-report stack-bench bench clean \
	extract extracted fit-extracted char-extracted char-leakage-extracted merge-extracted verify-extracted \
	verify-leakage-extracted signoff-extracted pending-extracted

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
	$(MAKE) --no-print-directory char-only

char-only: $(STAMP)
	$(IMPEL) char $(CELLS) -o build/lib --corner $(CORNER) --netlist plain $(foreach cell,$(ONLY),--only $(cell))

# leakage of the cells of a full char only, so a rebuild of one cell takes seconds
char-leakage: $(STAMP)
	$(IMPEL) char $(CELLS) -o build/lib --corner $(CORNER) --netlist plain --leakage-only $(foreach cell,$(ONLY),--only $(cell))

lib: char
	$(MAKE) --no-print-directory merge

merge: $(STAMP)
	$(BIN)/python -m impel.liberty.merge --pending signoff/pending --config impel --corner $(PROCESS) \
		-o $(LIBRARY) $(foreach cell,$(shell grep -v '^#' $(CELLS)),build/lib/$(CORNER)/$(cell).lib)

# EXTRACTION
# Every cell is extracted, also after one fails, before the step fails.
extract: $(STAMP)
	@failed=""; \
	for cell in $$(grep -v '^#' $(EXTRACTED_CELLS)); do \
		echo "$(IMPEL) extract $$cell"; \
		$(IMPEL) extract $$cell || failed="$$failed $$cell"; \
	done; \
	if [ -n "$$failed" ]; then echo "impel extract: failed for$$failed"; exit 1; fi

# EXTRACTED LIBRARY
extracted: char-extracted
	$(MAKE) --no-print-directory merge-extracted

fit-extracted: $(STAMP)
	$(IMPEL) fit --pdk $(PDK) --lib $(PROCESS) --temp $(TEMP) --vdd $(VDD) --netlist extracted --cells $(EXTRACTED_CELLS)

char-extracted: $(STAMP)
	$(IMPEL) char $(EXTRACTED_CELLS) -o build/lib --corner $(CORNER) --netlist extracted $(foreach cell,$(ONLY),--only $(cell))

char-leakage-extracted: $(STAMP)
	$(IMPEL) char $(EXTRACTED_CELLS) -o build/lib --corner $(CORNER) --netlist extracted --leakage-only \
		$(foreach cell,$(ONLY),--only $(cell))

merge-extracted: $(STAMP)
	$(BIN)/python -m impel.liberty.merge --pending signoff/pending --config impel_extracted --corner $(PROCESS) \
		-o $(EXTRACTED_LIBRARY) \
		$(foreach cell,$(shell grep -v '^#' $(EXTRACTED_CELLS)),build/lib/$(CORNER)_extracted/$(cell).lib)

verify-extracted:
	@failed=""; \
	for cell in $$(grep -v '^#' $(EXTRACTED_CELLS)); do \
		$(IMPEL) verify $$cell --spice --netlist extracted --corner $(CORNER) --pending signoff/pending \
			|| failed="$$failed $$cell"; \
	done; \
	if [ -n "$$failed" ]; then echo "impel verify --netlist extracted: an arc misses in$$failed"; exit 1; fi

verify-leakage-extracted:
	@failed=""; \
	for cell in $$(grep -v '^#' $(EXTRACTED_CELLS)); do \
		$(IMPEL) verify $$cell --leakage --netlist extracted --corner $(CORNER) --pending signoff/pending \
			|| failed="$$failed $$cell"; \
	done; \
	if [ -n "$$failed" ]; then echo "impel verify --leakage --netlist extracted: a state or node misses in$$failed"; exit 1; fi

signoff-extracted: extracted
	signoff run signoff/impel_extracted.toml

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

verify-leakage:
	@failed=""; \
	for cell in $$(grep -v '^#' $(CELLS)); do \
		$(IMPEL) verify $$cell --leakage --corner $(CORNER) --pending signoff/pending || failed="$$failed $$cell"; \
	done; \
	if [ -n "$$failed" ]; then echo "impel verify --leakage: a state or node misses, or the check stops, in$$failed"; exit 1; fi

signoff: lib
	signoff run signoff/impel.toml

# grid rows against the char.json of each library, so each runs after its own char step
pending:
	$(BIN)/python -m impel.pending signoff/pending --char build/lib/$(CORNER)/char.json $(CELLS)

pending-extracted:
	$(BIN)/python -m impel.pending signoff/pending --char build/lib/$(CORNER)_extracted/char.json $(EXTRACTED_CELLS)

# Each step appends its name and its user, system and wall seconds to $(STEPS), children included.
# .ci/run has written the packages step already and passes KEEP_STEPS=1.
STEPS := build/ci-steps.txt
timed = /usr/bin/time -a -o $(STEPS) -f "$(1) %U %S %e"

check: $(STAMP)
	@mkdir -p build
	@if [ -z "$(KEEP_STEPS)" ]; then rm -f $(STEPS); fi
	$(call timed,pytest) $(MAKE) --no-print-directory test
	$(call timed,fit) $(MAKE) --no-print-directory fit
	$(call timed,char) $(MAKE) --no-print-directory char-only
	$(call timed,merge) $(MAKE) --no-print-directory merge pending
	$(call timed,verify) $(MAKE) --no-print-directory verify-cells
	$(call timed,leakage) $(MAKE) --no-print-directory verify-leakage
	$(call timed,signoff) signoff run signoff/impel.toml
	$(call timed,extract) $(MAKE) --no-print-directory extract
	$(call timed,fit-extracted) $(MAKE) --no-print-directory fit-extracted
	$(call timed,char-extracted) $(MAKE) --no-print-directory char-extracted
	$(call timed,merge-extracted) $(MAKE) --no-print-directory merge-extracted pending-extracted
	$(call timed,verify-extracted) $(MAKE) --no-print-directory verify-extracted verify-leakage-extracted
	$(call timed,signoff-extracted) signoff run signoff/impel_extracted.toml
	$(call timed,compare) $(IMPEL) compare --shipped $(CORNER)
	@$(BIN)/python -m impel.bench --print-steps $(STEPS)

# REPORTS
reports: lib verify-report leakage-report
	$(BIN)/python -m impel.verify.firstcells --corner $(CORNER) -o reports/first-cells.md

verify-report: verify
	$(BIN)/python -m impel.verify.report --corner $(CORNER) --cells $(CELLS) -o reports/verify-tt.md

leakage-report: lib
	$(MAKE) --no-print-directory verify-leakage
	$(BIN)/python -m impel.verify.leakreport --corner $(CORNER) --cells $(CELLS) -o reports/leakage-tt.md

# reads the signoff runs of impel and impel_extracted as they stand
compare-report: $(STAMP)
	$(IMPEL) compare --shipped $(CORNER) --report reports/compare-tt.md

stack-bench: fit
	$(IMPEL) study stack --corner $(CORNER) -o reports/stack-bench.md

bench: fit
	$(BIN)/python -m impel.bench --corner $(CORNER) --cells $(CELLS) -o reports/performance.md $(if $(wildcard $(STEPS)),--steps $(STEPS))

clean:
	rm -rf build
