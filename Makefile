# Spodex byte PHY

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/spodex.toml

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
DLINE_LEAVES := cml_buf cml_mux4 cml_fine dline_dec cml_d2s
NETLISTS := $(LEAVES:%=build/sch/%.spice) build/sch/dline_d2s.spice

.PHONY: all netlists lane lane-quiet model train eyescan test check signoff plots clean crossed dr10

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and an empty HOME in CI has none
build/sch/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/sch $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/sch $< >build/sch/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; exit 1; }

# The drawn block's schematic: its leaves and the level above them in one file, so that
# LVS and the schematic simulations see the same subcircuits.
build/sch/dline_d2s.spice: $(DLINE_LEAVES:%=build/sch/%.spice) spice/dline_d2s.sp
	{ echo '* dline_d2s schematic, written by make from the leaf netlists and spice/dline_d2s.sp'; \
	  cat $(DLINE_LEAVES:%=build/sch/%.spice) spice/dline_d2s.sp; } >$@

lane: netlists
	signoff sim $(CONFIG) lane --corner $(CORNER) --samples 0

model: netlists
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

# the lane with quiet aggressors against the model without crosstalk, outside CI (DR6)
lane-quiet: netlists
	signoff sim benches/lane_quiet.toml lane_quiet --corner $(CORNER) --samples 0 --out build/lane_quiet/$(CORNER)

# the logic trained on the model; the parameter file is the committed one at tt, else the
# corner's own from `make model CORNER=...`
MODEL_RUN ?= build/signoff/spodex.sim.model/spec/model/$(CORNER)
PARAMS ?= $(firstword $(wildcard tests/cases/params_$(CORNER).txt) $(MODEL_RUN)/params.txt)
train:
	$(PYTHON) -m spodex.logic plots $(PARAMS) build/train/$(CORNER) $(CORNER)

eyescan:
	$(PYTHON) -m spodex.logic eyescan $(PARAMS) build/eyescan/$(CORNER)

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

# plots from runs already made: the channel's own sweep, and the lane folder of `make lane`
LANE_RUN ?= build/signoff/spodex.sim.lane/spec/lane/$(CORNER)/lane
plots:
	$(PYTHON) -m spodex.channel build/channel
	$(PYTHON) -m spodex.plots eye $(LANE_RUN) doc/plots/eye_$(CORNER).png "lane at $(CORNER), schematic, PRBS7 at 2 Gb/s"

# block benches at the crossed corners, outside CI; the table goes into doc/crossed.md
CROSSED_JOBS ?= 2
crossed: netlists
	$(PYTHON) -m spodex.crossed run --jobs $(CROSSED_JOBS)
	$(PYTHON) -m spodex.crossed table

# delay code steps while the strobe runs, at the slow corner; the figures go into doc/strobe.md
dr10: netlists
	signoff sim benches/strobe_dr10.toml dr10 --corner ss --samples 0 --out build/dr10

clean:
	rm -rf build

# the project's test command: unit tests, then signoff on every configuration
check: netlists
	$(PYTHON) -m pytest -q tests
	bash tests/signoff_all.sh
