# ketnpathfilter build
CELLS := squarer divider decoder delaymux replica phasegate quad mimarray gm testmux
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.DEFAULT_GOAL := all
-include rtl/rtl.mk

LAYOUTS := quad mimarray testmux
CROSSINGS := ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_passives_low,ff_hot_passives_high,sf_cold,fs_cold
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all netlists layout filter test clean load-shift crossings

all: filter

netlists: $(NETLISTS)

# xschem exits non-zero even when it writes a good netlist, so the netlist itself is judged
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	@xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $< >build/netlist/$*.log 2>&1 || true
	@grep -q '^\*\*\.subckt $* ' $@ 2>/dev/null || { echo "xschem wrote no netlist for $*"; cat build/netlist/$*.log; rm -f $@; exit 1; }
	@echo "netlist $@"

# drawn core: one script a block, GDS under build/gds
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py $@

filter: netlists rtl layout
	signoff sim signoff/ketnpathfilter.toml filter --corner tt --at flo=470e6,698e6 --samples 0

# Recorded once, not in CI: the load quad clocked a quarter LO period late, in a copy of the
# project whose fixture feeds load phase k from the IP's phase k-1.
load-shift: netlists rtl layout
	rm -rf build/loadshift && mkdir -p build/loadshift
	rsync -a --exclude .git --include /build/ --include '/build/netlist/***' --include '/build/gds/***' \
	  --include /build/sequencer.vvp --exclude '/build/*' ./ build/loadshift/
	sed -i 's/v(xdut\.p0)/v(xdut.p4)/; s/v(xdut\.p1)/v(xdut.p0)/; s/v(xdut\.p2)/v(xdut.p1)/; s/v(xdut\.p3)/v(xdut.p2)/; s/v(xdut\.p4)/v(xdut.p3)/' build/loadshift/benches/fixture.spice
	grep '^bcopy' build/loadshift/benches/fixture.spice
	cd build/loadshift && signoff sim signoff/ketnpathfilter.toml filter --corner tt --at flo=698e6 --samples 0 --out build/run

# Recorded once, not in CI: each block's short bench at the crossed corners
crossings: netlists rtl layout
	signoff sim benches/crossings.toml cquad stability testmux lochain --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

test: netlists rtl layout
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
