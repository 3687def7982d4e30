SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/opatrak.toml

.PHONY: all check test corners layout render clean

# The whole pump doing its job at the typical corner, with the core extracted
all: layout
	$(SIGNOFF) sim $(MAIN) function --corner tt

# The known-answer tests, the core's layout, the pending list, then the sign-off of every
# configuration. SIGNOFF FAIL and SIGNOFF ERROR exit non-zero and stop here.
check: test layout
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	done

test:
	@mkdir -p build
	tclsh tests/run.tcl

# The crossings of the specification's ranges that CI does not run, each block's shortest
# bench once. The results are recorded in the design notes, "Crossings of the ranges".
corners: layout
	@mkdir -p build
	tclsh tests/corners.tcl $(SIGNOFF) signoff/crossings/opatrak.toml | tee build/corners.log

# The core's layout, drawn by Magic from the kit's device generators
layout:
	@mkdir -p build/layout
	rm -f build/layout/opatrak_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/opatrak_core.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/layout/opatrak_core.gds || { tail -20 build/layout/magic.log; echo "layout: no GDS came out" >&2; exit 1; }

# A picture of the drawn core, build/layout/opatrak_core.png
render:
	$${PYTHON_EXE:-python3} layout/render.py

clean:
	rm -rf build spec
