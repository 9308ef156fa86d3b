# ketnpathfilter build
CELLS := squarer divider pulsegen quad mimarray gm testmux
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.DEFAULT_GOAL := all
-include rtl/rtl.mk

GENERATED := squarer divider pulsegen

.PHONY: all netlists schematics filter test clean

all: filter

netlists: $(NETLISTS)

# xschem exits non-zero even when it writes a good netlist, so the netlist itself is judged
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	@xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $< >build/netlist/$*.log 2>&1 || true
	@grep -q '^\*\*\.subckt $* ' $@ 2>/dev/null || { echo "xschem wrote no netlist for $*"; cat build/netlist/$*.log; rm -f $@; exit 1; }
	@echo "netlist $@"

# leaves drawn by script; the committed copies must equal these
schematics: $(GENERATED:%=build/schematics/%.sch)

build/schematics/%.sch: cells/generate/%.py cells/generate/schgen.py
	@mkdir -p build/schematics
	cd cells/generate && python3 $*.py ../../$@

filter: netlists rtl
	signoff sim signoff/ketnpathfilter.toml filter --corner tt --at flo=470e6,698e6 --samples 0

test: netlists rtl schematics
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
