# every folder of cells/ with a placement file is a cell (signoff/primitives.toml lists them too, and a Rust test
# holds that list to this one)
CELLS := $(patsubst cells/%/place.toml,%,$(wildcard cells/*/place.toml))

export RUSTUP_HOME ?= /root/.rustup
# cargo from PATH, else from the machine's rustup folder, where .ci/run finds it too
RUST_BIN := /root/.cargo/bin
CARGO ?= $(firstword $(shell command -v cargo) $(wildcard $(RUST_BIN)/cargo))
# rustup's cargo runs rustc from PATH, so the toolchain's folder goes on PATH as well
ifneq ($(filter /%,$(CARGO)),)
export PATH := $(patsubst %/,%,$(dir $(CARGO))):$(PATH)
endif
WEAVE := target/release/weave
VENV := .venv
PYTHON := $(VENV)/bin/python
SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)

# every goal but these builds weave, so a missing toolchain stops make before anything is built
RUST_FREE := venv sizing test-sizing sizing-check sizing-mismatch test-docs test-make clean
ifneq ($(filter-out $(RUST_FREE),$(or $(MAKECMDGOALS),all)),)
ifeq ($(shell command -v '$(CARGO)'),)
$(error no Rust toolchain: cargo is not on PATH nor in $(RUST_BIN) (CARGO is '$(CARGO)'); apt-get install cargo, as the README's Prerequisites say)
endif
endif

.PHONY: all cells venv test test-rust test-sizing test-checks test-benches test-docs test-make checks sizing sizing-check sizing-mismatch signoff clean

all: cells venv

$(WEAVE): $(SOURCES)
	$(CARGO) build --release --locked
	touch $@

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.installed

# the cells that a placement file places (kind cell): the cell = lines from its first [[primitive]] on, so that
# each placed cell is built first; tests/makefile holds this reading to the placement files' own
children_of = $(shell sed -n '/^\[\[primitive\]\]/,$$ s/^cell *= *"\([^"]*\)".*/\1/p' $(1))

define cell_rule
build/$(1)/$(1).spice: cells/$(1)/place.toml $(wildcard cells/$(1)/sizes.toml) $(WEAVE) $(foreach child,$(call children_of,cells/$(1)/place.toml),build/$(child)/$(child).spice)
	$(WEAVE) build $$< --out build/$(1)
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(cell))))

cells: $(foreach cell,$(CELLS),build/$(cell)/$(cell).spice)

test-rust:
	$(CARGO) fmt --check
	$(CARGO) test --release --locked

# the study writes doc/sizing.md, doc/sizing/*.png and cells/lna_cgcs/sizes.toml
sizing: venv
	$(PYTHON) -m sizing.study

test-sizing: venv
	$(PYTHON) -m pytest -q sizing/tests

# the committed design, re-simulated at the crossings of the result table, must give the report's result, bias and
# stability tables; the searches are left to make sizing
sizing-check: venv
	$(PYTHON) -m sizing.check

# 60 mismatch samples of the committed design at three crossings, about 180 full runs, kept out of make test
sizing-mismatch: venv
	$(PYTHON) -m sizing.mismatch

# the own layout checks (checks/), each on every cell; each prints its findings to build/checks/CHECK.txt too
CHECKS := kit_lvs pcell_peer rings latchup wide_space dummies symmetry lef_cover

checks: cells venv
	@mkdir -p build/checks
	@status=0; for check in $(CHECKS); do \
		$(PYTHON) -m checks.$$check $(CELLS) > build/checks/$$check.txt 2>&1 || status=1; \
		cat build/checks/$$check.txt; \
	done; exit $$status

test-checks: cells venv
	$(PYTHON) -m pytest -q checks/tests

# the junction bench compares the cells' netlists with the ones sign-off extracts; the match and passives benches' tests hold their figures to the estimates and hand calculations
test-benches: cells venv
	$(PYTHON) -m pytest -q benches/tests

# only a last line of SIGNOFF PASS is signed off
signoff: cells venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/primitives.toml | tee build/primitives.signoff.txt
	tail -n 1 build/primitives.signoff.txt | grep -q '^SIGNOFF PASS'

# the README's status table names every pending row, and its block table gives the worst of each result column
test-docs: venv
	$(PYTHON) -m pytest -q tests/docs

# the toolchain lookup above, with no cargo on PATH
test-make: venv
	$(PYTHON) -m pytest -q tests/makefile

# every part runs, with its time, and any failure fails the whole
TEST_PARTS := test-rust test-sizing test-checks test-benches test-docs test-make checks sizing-check signoff

test: cells venv
	@status=0; for part in $(TEST_PARTS); do \
		start=$$(date +%s); \
		if $(MAKE) --no-print-directory $$part; then result=passed; else result=failed; status=1; fi; \
		echo "== make $$part: $$result in $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

clean:
	rm -rf build target
