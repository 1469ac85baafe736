# Spodex byte PHY

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/spodex.toml

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/sch/%.spice)

.PHONY: all netlists lane test check signoff plots clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and an empty HOME in CI has none
build/sch/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/sch $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/sch $< >build/sch/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; exit 1; }

lane: netlists
	signoff sim $(CONFIG) lane --corner $(CORNER) --samples 0

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

# plots from runs already made: the channel's own sweep, and the lane folder of `make lane`
LANE_RUN ?= build/signoff/spodex.sim.lane/spec/lane/$(CORNER)/lane
plots:
	$(PYTHON) -m spodex.channel build/channel
	$(PYTHON) -m spodex.plots eye $(LANE_RUN) doc/plots/eye_$(CORNER).png "lane at $(CORNER), schematic, PRBS7 at 2 Gb/s"

clean:
	rm -rf build

# the project's test command: unit tests, then signoff on every configuration
check: netlists
	$(PYTHON) -m pytest -q tests
	bash tests/signoff_all.sh
