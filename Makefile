# Leytra receive lane

# The project's Python packages live in a virtual environment of their own, made on first use. Every target that
# runs Python, and every bench that sign-off starts as python3, takes it from PATH.
VENV ?= .venv
PACKAGES := numpy scipy scikit-rf matplotlib pytest 'cocotb>=2.1,<2.2'
PYTHON := $(abspath $(VENV))/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.dev)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists schematics clean venv

all: netlists

venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

# schematics from device lists
schematics: $(CELLS:%=cells/%.sch)

cells/%.sch cells/%.sym: cells/%.dev tools/mksch.py | $(VENV)/installed
	$(PYTHON) tools/mksch.py $<

# xschem netlists, one subcircuit a cell
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch $(CELLS:%=cells/%.sym) tools/fixnet.py | $(VENV)/installed
	@mkdir -p build/netlist build/xschem $(HOME)/.xschem
	cd cells && xschem --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' -n -s -q -x \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	$(PYTHON) tools/fixnet.py build/xschem/$*.spice cells/$*.sym $@

clean:
	rm -rf build

# the drawn sampler quad: layout from its script (KLayout with the kit's PCells), extraction by sign-off's Magic
KLAYOUT ?= klayout
.PHONY: layout extract
layout: build/layout/sampler_quad.gds

build/layout/sampler_quad.gds: layout/sampler_quad.py
	$(KLAYOUT) -zz -r layout/sampler_quad.py

extract: build/extracted/sampler_quad.spice

build/extracted/sampler_quad.spice: build/layout/sampler_quad.gds build/netlist/sampler_quad.spice signoff/sampler_quad.toml
	signoff extract signoff/sampler_quad.toml sampler_quad

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test lane unit

# the typical lane, with its figures
lane: netlists extract venv
	LEYTRA_CORNER=typ $(PYTHON) benches/lane.py

unit: netlists venv
	$(PYTHON) -m pytest -q tests

# what CI runs
# On six cores or more the other configurations (the drawn quad's) run beside the lane's on two cores of their
# own, because the lane's last benches leave cores idle; on fewer, every configuration runs in turn on every core.
CORES := $(shell nproc)
FEW_CORES := $(filter 1 2 3 4 5,$(CORES))
SIDE_CORES := $(if $(FEW_CORES),$(CORES),2)
LANE_CORES := $(if $(FEW_CORES),$(CORES),$(shell expr $(CORES) - 2))
SIDE_CONFIGS := $(filter-out signoff/leytra.toml,$(CONFIGS))

test: unit layout
	@mkdir -p build
	@status=0; \
	side() { for config in $(SIDE_CONFIGS); do \
	    echo "== signoff run -j $(SIDE_CORES) $$config"; signoff run -j $(SIDE_CORES) $$config || return 1; \
	  done; }; \
	if [ -z "$(FEW_CORES)" ]; then side > build/signoff_side.log 2>&1 & others=$$!; fi; \
	echo "== signoff run -j $(LANE_CORES) signoff/leytra.toml"; \
	signoff run -j $(LANE_CORES) signoff/leytra.toml || status=1; \
	if [ -z "$(FEW_CORES)" ]; then wait $$others || status=1; cat build/signoff_side.log; else side || status=1; fi; \
	echo "== open items (signoff/pending)"; \
	grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

# channel ladder from the model's RLGC values, and its check against scikit-rf
.PHONY: channel channel-check
channel: venv
	$(PYTHON) tools/mkchannel.py

channel-check: venv
	$(PYTHON) benches/channel_pulse.py --plot --cpu

# front end alone: operating point, headroom and the PRBS7 eye at the CTLE output
.PHONY: frontend
frontend: netlists extract venv
	LEYTRA_CORNER=typ $(PYTHON) benches/frontend.py

# sampler quad and retimer: capture instants, retimed bits and margins
.PHONY: quad
quad: netlists extract venv
	LEYTRA_CORNER=typ $(PYTHON) benches/quad.py

# the quad's own data-to-edge skews, all four streams in one search
.PHONY: quad-skew
quad-skew: netlists venv
	LEYTRA_CORNER=typ $(PYTHON) benches/quad_skew.py

# divider and deserializer alone
.PHONY: demux
demux: netlists extract venv
	$(PYTHON) benches/demux.py --corner typ

# logic bench: cocotb on Verilator around the phase model, and the Icarus reset test
.PHONY: logic
logic: venv
	$(PYTHON) benches/logic.py

# hold drift on the loop model: worst error over 2000 words of hold and the hold time to 0.25 UI at +-200 ppm
.PHONY: hold-drift
hold-drift: venv
	$(PYTHON) tools/hold_drift.py

# jitter tolerance over frequency and the bathtub from one corner's model inputs (INPUTS=file.json)
.PHONY: jtol-curve
jtol-curve: venv
	@test -n "$(INPUTS)" || { echo "jtol-curve needs INPUTS=<corner model inputs JSON>"; exit 1; }
	$(PYTHON) tools/jtol_curve.py $(INPUTS) --plots build/model

# timing curves, aperture, CTLE response and offsets for the model, one corner (CORNER=typ by default)
.PHONY: model-inputs
CORNER ?= typ
model-inputs: netlists extract venv
	$(PYTHON) benches/model_inputs.py --corner $(CORNER) --out build/model_inputs/$(CORNER).json

# the model's statistical eye on the typical CTLE and sampler offsets
.PHONY: eye
eye: netlists extract venv
	LEYTRA_CORNER=typ $(PYTHON) benches/eye.py

# datasheet plots from a sign-off run's folder (SIGNOFF_RUN, build/signoff by default), named in their titles
# by RUN_NAME; the tolerance curves take the blocks bench's model inputs at each corner, about 40 CPU s a corner
.PHONY: datasheet-plots datasheet-jtol
SIGNOFF_RUN ?= build/signoff
RUN_NAME ?= sign-off run in $(SIGNOFF_RUN)
DATASHEET_CORNERS := typ slow_hot slow_cold fast_cold

datasheet-plots: venv
	$(PYTHON) tools/plot_eye.py $(SIGNOFF_RUN) doc/eye_corners.png --run "$(RUN_NAME)"
	$(PYTHON) tools/plot_pi.py $(SIGNOFF_RUN) doc/pi_corners.png --run "$(RUN_NAME)"

datasheet-jtol: venv
	@mkdir -p build/datasheet
	@status=0; $(PYTHON) tools/jtol_curve.py $(DATASHEET_CORNERS:%=$(SIGNOFF_RUN)/leytra/spec/blocks/%/model/inputs.json) \
	  --plots doc --run "$(RUN_NAME)" > build/datasheet/jtol.txt 2>&1 || status=1; \
	cat build/datasheet/jtol.txt; exit $$status

# the logic through the kit's stock OpenROAD flow, with its timing at the slow and fast Liberty corners
.PHONY: flow
flow: venv
	$(PYTHON) flow/run.py
