PYTHON ?= python3
LIBRARIES = $(wildcard build/lib/*/*.lib)

SAMPLE = liberty/sg13g2_aged_tt.lib
SEQUENTIAL = sg13g2_dfrbpq_1 sg13g2_dlhq_1
OFFLINE = sg13g2_dfrbp_1

.PHONY: install test library refine aged family study-sigmoid peer flow bench map signoff sample reports traps hotcarrier

install:
	$(PYTHON) -m pip install -e '.[test]'

test: install
	$(PYTHON) -m pytest -q

library: install
	agedlib library --corner tt --corner tt_sp50_a10 --sequential $(SEQUENTIAL) --frozen $(SAMPLE) \
		$(if $(JOBS),-j $(JOBS))

# a new index for every arc, to be committed with every sample written on it
refine: install
	agedlib library --corner tt --corner tt_p100n100 --sequential $(SEQUENTIAL) $(if $(JOBS),-j $(JOBS))
	agedlib library --corner tt --corner tt_p100n100 --cells --sequential $(OFFLINE) --suffix offline \
		--build build/offline $(if $(JOBS),-j $(JOBS))
	agedlib library --corner tt_sp50 --corner tt_sp50_a10 --frozen build/lib/tt/sg13g2_aged_tt.lib \
		$(if $(JOBS),-j $(JOBS))
	$(MAKE) sample

aged: install
	agedlib library --corner tt_p100n100 --corner tt_sp50 --sequential $(SEQUENTIAL) --frozen $(SAMPLE) \
		$(if $(JOBS),-j $(JOBS))

family: install
	agedlib family $(or $(FAMILY),uniform) $(if $(JOBS),-j $(JOBS))

study-sigmoid: install
	agedlib family workload $(if $(JOBS),-j $(JOBS))
	agedlib duty-study --report reports/duty_cycle_model.md $(if $(JOBS),-j $(JOBS))

peer: install
	$(PYTHON) -m agedlib.peer.charlib --cells sg13g2_inv_1 sg13g2_nand2_1 --library $(SAMPLE)

flow: install
	$(PYTHON) -m agedlib.flow --fresh build/lib/tt/sg13g2_aged_tt.lib \
		--aged build/lib/tt_sp50_a10/sg13g2_aged_tt_sp50_a10.lib \
		build/lib/tt_p100n100/sg13g2_aged_tt_p100n100.lib --report reports/guardband.md

bench: install
	agedlib bench

map:
	@test -n "$(LIBRARIES)" || { echo "no library under build/lib, run make library first" >&2; exit 1; }
	$(PYTHON) -m agedlib.mapping $(LIBRARIES)

signoff:
	signoff run signoff/sg13g2_aged.toml

sample:
	mkdir -p liberty
	cp build/lib/tt/sg13g2_aged_tt.lib build/lib/tt_p100n100/sg13g2_aged_tt_p100n100.lib \
		build/lib/tt_sp50/sg13g2_aged_tt_sp50.lib build/lib/tt_sp50_a10/sg13g2_aged_tt_sp50_a10.lib \
		build/offline/lib/tt/sg13g2_aged_tt_offline.lib \
		build/offline/lib/tt_p100n100/sg13g2_aged_tt_p100n100_offline.lib liberty/

reports: install
	agedlib recognition-report
	agedlib fresh-report
	agedlib stress-report
	agedlib devsweep --report reports/device_sweep.md
	agedlib ageing-report
	agedlib hotcarrier-report

traps:
	$(PYTHON) -m agedlib.traps > stress/traps.toml

hotcarrier:
	$(PYTHON) -m agedlib.hotcarrier > stress/hotcarrier.toml
