PYTHON := .venv/bin/python
LAZCELL := PYTHONPATH=src $(PYTHON) -m lazcell
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := signoff/primitives.toml signoff/multiplier.toml

.PHONY: all build gds test pytest check-layout signoff search-cost pending sim layout-check analysis schematic clean


# which configuration holds each bench
BENCH_CONFIG = $(if $(filter mirror fvf quad,$(BENCH)),signoff/primitives.toml,signoff/multiplier.toml)
CORNER ?= tt_27

all: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

include xschem.mk

.venv/ready: pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install -q --disable-pip-version-check $$(python3 -c 'import tomllib; \
		project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
		print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))')
	touch $@

# the generator rewrites a file only when its bytes change, so magic reruns only where needed
build: .venv/ready
	$(LAZCELL) build
	@$(MAKE) --no-print-directory gds benches

gds: $(patsubst build/magic/%.tcl,build/gds/%.gds,$(wildcard build/magic/*.tcl))

build/gds/%.gds: build/magic/%.tcl
	@mkdir -p build/gds
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl < /dev/null > $*.log 2>&1
	@test $@ -nt $< || { echo "magic left no new $@ (see build/magic/$*.log)"; exit 1; }

# writes the committed sizing table and report; it exits non-zero while a ledger misses its target
analysis: .venv/ready
	PYTHONPATH=src $(PYTHON) -m lazcell.analysis

# the multiplier's schematic, its node sets and its testbenches are typed out from the sizing table
# and committed; run this after make analysis
schematic: .venv/ready
	PYTHONPATH=src $(PYTHON) xschem/multiplier.py
	$(MAKE) --no-print-directory build/xschem/multiplier.spice
	PYTHONPATH=src $(PYTHON) xschem/nodeset.py
	PYTHONPATH=src $(PYTHON) xschem/benches.py

check-layout: build
	$(LAZCELL) check-layout signoff/primitives.toml

pytest: .venv/ready
	$(PYTHON) -m pytest -q

signoff: build
	@for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "time: $$config $$(( $$(date +%s) - start )) s"; \
	done

sim: build
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name [CORNER=tt_27]"; exit 1; }
	signoff sim $(BENCH_CONFIG) $(BENCH) --corner $(CORNER)

# the trim search's points times the time of one, from the dc runs of the last sign-off, against the CI
# budget; the two rows that signoff/multiplier.toml leaves out for their cost are the locked offset row
# (40 samples at eleven corners) and the project's nonlinearity_mismatch_all (20 samples at eleven corners)
search-cost: .venv/ready
	@PYTHONPATH=src $(PYTHON) -m lazcell.search --cores $$(nproc) --further offset=440 \
		--further nonlinearity_mismatch_all=220 build/signoff/multiplier/spec/dc/*/run.log

layout-check: build
	@for config in $(CONFIGS); do signoff run $$config --only drc,lvs,pex,spec || exit 1; done

pending:
	@echo "open items (signoff/pending):"
	@grep -v -E '^\s*(#|$$)' signoff/pending

test: pytest check-layout signoff search-cost pending

clean:
	rm -rf build
