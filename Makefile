# jessamine-qclk build

PYTHON ?= python3
KIT := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_L.sp
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
SYMBOLS := $(wildcard cells/symbols/*.sym cells/units/*.sym cells/units/*.sch)
CORNER ?= tt_0p70v_25c

.PHONY: all netlists dev check lock lock-plot noise-plot clean

include rtl/rtl.mk

all: netlists logic

# xschem netlists of the leaf cells, then spreads and wire loads
netlists: $(NETLISTS) build/netlists/kit.spice

build/netlists/%.spice: cells/%.sch cells/netlist.py $(SYMBOLS) cells/xschemrc
	@mkdir -p build/xschem build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile cells/xschemrc -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s build/xschem/$*.spice
	$(PYTHON) cells/netlist.py build/xschem/$*.spice $@

# kit cells called by the netlists, for runs outside signoff
build/netlists/kit.spice: $(NETLISTS) $(wildcard spice/*.spice) tools/kitcells.py
	$(PYTHON) tools/kitcells.py $(KIT) $@ $(NETLISTS) $(wildcard spice/*.spice)

# corner header for hand runs: make dev CORNER=ss_0p665v_125c
dev: netlists
	$(PYTHON) tools/devcorner.py $(CORNER)

check:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# typical-corner closed-loop run, its progress and its plot under build/
lock: all
	$(PYTHON) tools/lock_run.py --corner tt_0p70v_25c --wire 1 --out build/signoff/lock --plot build/lock_tt.png

# committed lock plot from a run folder, the lock run's unless LOCK_RUN names another
LOCK_RUN ?= build/signoff/lock/spec/loop/tt_0p70v_25c_wire_1.0
lock-plot:
	$(PYTHON) benches/plot_lock.py $(LOCK_RUN) doc/lock_tt.png

# committed phase noise plot from a model bench run folder, the slow corner's with wire 1 unless NOISE_RUN names another
NOISE_RUN ?= build/signoff/qclk/spec/model/ss_0p665v_125c_wire_1.0
noise-plot:
	$(PYTHON) benches/plot_noise.py $(NOISE_RUN) doc/phase_noise_ss.png
