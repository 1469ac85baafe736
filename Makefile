# Spodex byte PHY

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/spodex.toml

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
DLINE_LEAVES := cml_buf cml_mux4 cml_fine dline_dec cml_d2s
NETLISTS := $(LEAVES:%=build/sch/%.spice) build/sch/dline_d2s.spice

.PHONY: all netlists lane lane-quiet model train eyescan test check signoff plots clean crossed dr10 layout budget datasheet lane-long bathtub flow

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

# The drawn delay line. Magic draws it from layout/*.tcl; a Tcl error leaves no GDS.
# Then KLayout adds the layers that Magic leaves out of an SG13G2 GDS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout: build/layout/dline_d2s.sim.spice

build/layout/dline_d2s.gds: $(wildcard layout/*.tcl) layout/gds_fixup.py
	mkdir -p build/layout
	rm -f build/layout/dline_d2s.raw.gds
	PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) layout/dline_d2s.tcl \
	  </dev/null >build/layout/dline_d2s.log 2>&1 || { tail -n 20 build/layout/dline_d2s.log; exit 1; }
	@test -f build/layout/dline_d2s.raw.gds || { tail -n 20 build/layout/dline_d2s.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/gds_fixup.py build/layout/dline_d2s.raw.gds $@

# The netlist that every bench simulates: Magic's extraction, matched to the schematic by
# signoff, with its fingers merged back into the kit's fingered devices.
build/layout/dline_d2s.sim.spice: build/layout/dline_d2s.gds build/sch/dline_d2s.spice spodex/extract.py
	signoff extract signoff/dline.toml -D simulated= --out build/layout/extract --to build/layout/magic dline_d2s \
	  >build/layout/extract.log 2>&1 || { tail -n 20 build/layout/extract.log; exit 1; }
	$(PYTHON) -m spodex.extract build/layout/magic/dline_d2s.spice $@

lane: netlists layout
	signoff sim $(CONFIG) lane --corner $(CORNER) --samples 0

model: netlists layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

# the lane with quiet aggressors against the model without crosstalk, outside CI (DR6)
lane-quiet: netlists layout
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

signoff: netlists layout
	signoff run $(CONFIG)

# plots from runs already made: the channel's own sweep, and the lane folder of `make lane`
LANE_RUN ?= build/signoff/spodex.sim.lane/spec/lane/$(CORNER)/lane
plots: layout
	$(KLAYOUT_PYTHON) layout/render.py build/layout/dline_d2s.gds doc/plots/layout_dline.png
	$(PYTHON) -m spodex.channel build/channel
	$(PYTHON) -m spodex.plots eye $(LANE_RUN) doc/plots/eye_$(CORNER).png "lane at $(CORNER), schematic, PRBS7 at 2 Gb/s"

# block benches at the crossed corners, outside CI; the table goes into doc/crossed.md
CROSSED_JOBS ?= 2
crossed: netlists layout
	$(PYTHON) -m spodex.crossed run --jobs $(CROSSED_JOBS)
	$(PYTHON) -m spodex.crossed table

# delay code steps while the strobe runs, at the slow corner; the figures go into doc/strobe.md
dr10: netlists layout
	signoff sim benches/strobe_dr10.toml dr10 --corner ss --samples 0 --out build/dr10

# the lane on trained codes over 1016 bits from three PRBS7 starts side by side, outside CI;
# the table goes into doc/lane_long.md, failed runs too
lane-long: netlists layout
	signoff sim benches/lane_long.toml lane_long --corner $(CORNER) --samples 0 -j 3 --out build/lane_long/$(CORNER); \
	  status=$$?; $(PYTHON) -m spodex.longrun doc build/lane_long/$(CORNER)/spec/lane_long/$(CORNER) && exit $$status

# the model's bathtubs at the trained codes of a model run (make model), with the jitter of its window
MODEL_RUN ?= build/signoff/spodex/spec/model/$(CORNER)
bathtub:
	$(PYTHON) -m spodex.bathtub $(MODEL_RUN)/window_params.txt $(MODEL_RUN)/logic/codes.txt doc/plots/bathtub_$(CORNER).png "model bench at $(CORNER), $(MODEL_RUN)"

# the logic through the kit's stock OpenROAD flow at its slow and fast corners (build/flow)
flow:
	$(PYTHON) -m spodex.flow

# energy and timing budget, and the datasheet, from the folders of a finished `signoff run`
SIGNOFF_RUNS ?= build/signoff/spodex build/signoff/dline
budget:
	$(PYTHON) -m spodex.budget $(firstword $(SIGNOFF_RUNS))

datasheet:
	$(PYTHON) -m spodex.datasheet $(SIGNOFF_RUNS)

clean:
	rm -rf build

# the project's test command: unit tests, then signoff on every configuration
check: netlists layout
	$(PYTHON) -m pytest -q tests
	bash tests/signoff_all.sh
