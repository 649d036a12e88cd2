PYTHON ?= python3
LIBRARIES = $(wildcard build/lib/*/*.lib)

.PHONY: install test library bench map signoff sample reports traps

install:
	$(PYTHON) -m pip install -e '.[test]'

test: install
	$(PYTHON) -m pytest -q

library: install
	agedlib library --corner tt $(if $(JOBS),-j $(JOBS))

bench: install
	agedlib bench

map:
	@test -n "$(LIBRARIES)" || { echo "no library under build/lib, run make library first" >&2; exit 1; }
	$(PYTHON) -m agedlib.mapping $(LIBRARIES)

signoff:
	signoff run signoff/sg13g2_aged.toml

sample:
	mkdir -p liberty
	cp build/lib/tt/sg13g2_aged_tt.lib liberty/

reports: install
	agedlib recognition-report
	agedlib fresh-report
	agedlib stress-report
	agedlib devsweep --report reports/device_sweep.md

traps:
	$(PYTHON) -m agedlib.traps > stress/traps.toml
