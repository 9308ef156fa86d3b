# ketnpathfilter build
CELLS := squarer divider decoder delaymux replica phasegate quad mimarray gm testmux
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml %.part.toml,$(CONFIGS))

.DEFAULT_GOAL := all
-include rtl/rtl.mk

LAYOUTS := quad mimarray testmux gm
CROSSINGS := ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_passives_low,ff_hot_passives_high,sf_cold,fs_cold
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup netlists layout ip filter flow test clean load-shift crossings midband band curves

all: filter

# tools, once a checkout
setup: build/.setup

build/.setup: .ci/setup
	@mkdir -p build
	PDK_ROOT=$(PDK_ROOT) .ci/setup
	@touch $@

netlists: build/.setup $(NETLISTS)

# xschem exits non-zero even when it writes a good netlist, so the netlist itself is judged
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	@xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $< >build/netlist/$*.log 2>&1 || true
	@grep -q '^\*\*\.subckt $* ' $@ 2>/dev/null || { echo "xschem wrote no netlist for $*"; cat build/netlist/$*.log; rm -f $@; exit 1; }
	@echo "netlist $@"

# drawn core: one script a block, GDS under build/gds
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py $@

# the IP as one SPICE file for a receiver netlist, as the symbol cells/ketnpathfilter.sym includes it
ip: build/ip/ketnpathfilter.spice

build/ip/ketnpathfilter.spice: $(NETLISTS) cells/lochain.spice cells/ketnpathfilter.spice
	@mkdir -p build/ip
	{ echo "* ketnpathfilter: xschem leaves, then the SPICE levels above (made by make ip)"; \
	  for netlist in $(NETLISTS); do sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $$netlist; done; \
	  grep -v '^\.end$$' cells/lochain.spice; grep -v '^\.end$$' cells/ketnpathfilter.spice; } > $@

filter: netlists rtl layout
	signoff sim signoff/ketnpathfilter.toml filter --corner tt --at flo=470e6,698e6 --samples 0

# the sequencer through the stock OpenROAD flow, results in build/flow
flow: setup
	python3 flow/run.py

# Recorded once, not in CI: the load quad clocked a quarter LO period late, in a copy of the
# project whose load quad takes its gate k from the IP's gate k-1.
load-shift: netlists rtl layout
	rm -rf build/loadshift && mkdir -p build/loadshift
	rsync -a --exclude .git --include /build/ --include '/build/netlist/***' --include '/build/gds/***' \
	  --include /build/sequencer.vvp --exclude '/build/*' ./ build/loadshift/
	sed -i 's/xquad\.g0)/xquad.g4)/; s/xquad\.g1)/xquad.g0)/; s/xquad\.g2)/xquad.g1)/; s/xquad\.g3)/xquad.g2)/; s/xquad\.g4)/xquad.g3)/' build/loadshift/benches/loadquad.spice
	grep '^bload' build/loadshift/benches/loadquad.spice
	cd build/loadshift && signoff sim signoff/ketnpathfilter.toml filter --corner tt --at flo=698e6 --samples 0 --out build/run

# Recorded once, not in CI: the filter between the band edges at the three corners
midband: netlists rtl layout
	signoff sim signoff/ketnpathfilter.toml filter --corner tt,ss_cold,ff_hot --at flo=584e6 --samples 0 -j 3 --out build/midband

# Recorded once, not in CI: the delay code over the band, chosen with the model (benches/band.py).
# The model is moved onto the filter bench's runs at code 2, the code of both band edges: the last full
# run (FULL_RUN) at 470 and 698 MHz and make midband at 584 MHz. BAND_RUNS adds filter runs at other
# codes as CODE:FOLDER[:FLO], for example 3:build/code3.
FULL_RUN ?= build/signoff/ketnpathfilter
band: netlists rtl layout
	signoff sim signoff/ketnpathfilter.toml model --corner tt,ss_cold,ff_hot --at flo=584e6 --samples 0 -j 3 --out build/band
	for corner in ss_cold ff_hot tt; do python3 benches/band.py build/band $$corner > build/band/$$corner.log & done; wait
	python3 benches/band.py build/band 2:$(FULL_RUN) 2:build/midband $(BAND_RUNS)

# Datasheet curves from the last full run, the band sweep and the mid-band run
curves:
	python3 doc/curves.py build/signoff/ketnpathfilter build/band build/midband doc

# Recorded once, not in CI: each block's short bench at the crossed corners
crossings: netlists rtl layout
	signoff sim benches/crossings.toml cquad stability testmux lochain --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

# The drawn blocks' configurations run beside the whole filter's, on one core each, so that their DRC,
# LVS and extraction do not wait for the filter's last long runs. Each block's report follows.
BLOCK_CONFIGS := $(filter-out signoff/ketnpathfilter.toml,$(CONFIGS))

test: netlists rtl layout ip
	python3 -m pytest -q tests
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  signoff run $$config -j 1 > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/ketnpathfilter.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
