SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_027C_1v80

MAGIC ?= magic
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
CELLS := $(basename $(notdir $(wildcard layout/ilro_*.tcl)))

.PHONY: sim test check results pending lock blocks extremes characterize layout pictures plots

sim: layout
	$(SIGNOFF) sim signoff/ilro.toml lock --corner $(CORNER) --at harmonic=3 --at detune_pct=1 --at ref_phase=0 --samples 0

test:
	tclsh tests/all.tcl

# block benches at the three corners, both supply crossings, then passives against transistors;
# figures only, each run in its own folder under runs/blocks
BLOCKS := bias cp comp_trip comp_delay latch inj loop_delay
CROSSINGS := bench/blocks/crossings.toml
blocks: layout
	@for bench in $(BLOCKS); do \
		$(SIGNOFF) sim signoff/ilro.toml $$bench --corner tt_027C_1v80,ss_n40C_1v62,ff_105C_1v98 --out runs/blocks/$$bench || exit 1; \
		$(SIGNOFF) sim signoff/ilro.toml $$bench --corner ss_n40C_1v62 --at vdd=1.98 --out runs/blocks/$$bench-slow || exit 1; \
		$(SIGNOFF) sim signoff/ilro.toml $$bench --corner ff_105C_1v98 --at vdd=1.62 --out runs/blocks/$$bench-fast || exit 1; \
		$(SIGNOFF) sim $(CROSSINGS) $$bench --corner ss_n40C_1v62_rclow,ff_105C_1v98_rchigh --out runs/blocks/$$bench-passives || exit 1; \
	done
	$(SIGNOFF) sim $(CROSSINGS) freerun --corner ss_n40C_1v62_rclow,ff_105C_1v98_rchigh --samples 0 --out runs/blocks/freerun-passives

# freerun and lock at the fundamental, +-8%, at ss hot at 1.98 V and ff cold at 1.62 V
EXTREMES := bench/blocks/extremes.toml
extremes: layout
	$(SIGNOFF) sim $(EXTREMES) freerun --corner ss_105C_1v98,ff_n40C_1v62 --samples 0 --out runs/extremes/freerun
	$(SIGNOFF) sim $(EXTREMES) lock --corner ss_105C_1v98,ff_n40C_1v62 --at harmonic=1 --at detune_pct=-8,8 --samples 0 --out runs/extremes/lock

# integrator's figures for the datasheet: the pins at the three corners, and the frequency's
# sensitivity to supply, temperature and iref at tt
CHARACTERIZE := runs/characterize
characterize: layout
	$(SIGNOFF) sim $(CROSSINGS) pins --corner tt_027C_1v80,ss_n40C_1v62,ff_105C_1v98 -j 2 --out $(CHARACTERIZE)/pins
	$(SIGNOFF) sim $(CROSSINGS) freerun --corner tt_027C_1v80 --at vdd=1.62,1.8,1.98 --samples 0 -j 2 --out $(CHARACTERIZE)/supply
	$(SIGNOFF) sim $(CROSSINGS) freerun --corner tt_027C_1v80 --at temp=-40,27,105 --samples 0 -j 2 --out $(CHARACTERIZE)/temperature
	$(SIGNOFF) sim $(CROSSINGS) freerun --corner tt_027C_1v80 --at iref_ua=9,10,11 --samples 0 -j 2 --out $(CHARACTERIZE)/iref
	tclsh doc/characterize.tcl $(CHARACTERIZE)/pins $(CHARACTERIZE)/supply $(CHARACTERIZE)/temperature $(CHARACTERIZE)/iref > $(CHARACTERIZE)/characterize.rst

lock:
	$(SIGNOFF) lock

# every configuration runs even when one fails, then the results tables and pending
check: test layout
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== results tables"; \
	tclsh doc/results.tcl check || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# the results tables of the README and the datasheet, from the last signoff run of each configuration
results:
	tclsh doc/results.tcl write

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# drawn cells: build/gds/CELL.gds from layout/CELL.tcl, then a picture of each in doc/
layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null

pictures: $(CELLS:%=doc/%.png)

doc/%.png: build/gds/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# datasheet curves: a supply and temperature sweep at tt, then the model, agreement and lock_detect
# runs of the last signoff run of signoff/ilro.toml
SIGNOFF_RUN ?= build/signoff/ilro
plots: pictures
	command -v gnuplot >/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	$(SIGNOFF) sim $(CROSSINGS) freerun --corner tt_027C_1v80 --at vdd=1.62,1.8,1.98 --at temp=-40,27,105 --samples 0 --out runs/plots/freerun
	tclsh doc/plots.tcl runs/plots/freerun $(SIGNOFF_RUN)
