# Thiloq build, tests and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/thiloq.toml
BUILD := build

# Python packages live in a virtual environment under build/, so that a distribution's own
# Python, which refuses installs into itself, serves too. Benches find it first on PATH.
VENV := $(BUILD)/venv
BASE_PYTHON ?= python3
PYTHON := $(abspath $(VENV))/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
RTL := $(wildcard rtl/*.sv)

.PHONY: all venv netlist rtl behav layout layout-png spur test loop model settle inlock agree logic crossings model-coldstarts model-lossoflock trackfast-sweep plot-loop signoff check clean

all: venv netlist rtl behav layout

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q -r requirements.txt
	touch $@

# Top-level schematic, netlisted by xschem
netlist: $(BUILD)/xschem/thiloq_analog.spice

$(BUILD)/xschem/thiloq_analog.spice: xschem/thiloq_analog.sch $(wildcard xschem/*.sym) xschem/xschemrc
	mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	cd xschem && xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o ../$(BUILD)/xschem thiloq_analog.sch
	grep -q '^\.subckt thiloq_analog' $@

# Controller synthesis; the loop benches compile their own d_cosim controller with their presets
rtl: $(BUILD)/rtl/synth.log

# Synthesis with no latch and no netlist problem
$(BUILD)/rtl/synth.log: $(RTL)
	mkdir -p $(BUILD)/rtl
	TMPDIR=/tmp yosys -l $@.tmp -q -p "read_slang $(RTL); synth -top ctrl; check -assert; select -assert-none t:\$$*latch* t:\$$_DLATCH*"
	mv $@.tmp $@

# Behavioural DCO for the settling run
behav: $(BUILD)/behav/dco_va.osdi

$(BUILD)/behav/dco_va.osdi: circuits/behavioural/dco_va.va
	mkdir -p $(BUILD)/behav
	openvaf -o $@ $<

# DCO core layout, drawn by its script from kit PCells, and its extraction for the loop's decks.
# Magic writes a device for each gate finger; the merged netlist keeps every capacitor.
PDK_ROOT ?= /opt/pdk
layout: $(BUILD)/extracted/dco_core_merged.spice

$(BUILD)/gds/dco_core.gds: layout/dco_core.py
	mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/dco_core.py -rd out=$(BUILD)/gds/dco_core.part.gds
	mv $(BUILD)/gds/dco_core.part.gds $@

$(BUILD)/magic/dco_core.spice: $(BUILD)/gds/dco_core.gds circuits/dco_core.sp
	$(SIGNOFF) extract signoff/dco_core.toml dco_core -D extracted= --to $(BUILD)/magic --out $(BUILD)/magic/log
	test -s $@

$(BUILD)/extracted/dco_core_merged.spice: $(BUILD)/magic/dco_core.spice tools/merge_fingers.py circuits/dco_core.sp
	mkdir -p $(BUILD)/extracted
	$(PYTHON) tools/merge_fingers.py $< $@ --names circuits/dco_core.sp

# Layout picture for the README, from the built GDS
layout-png: $(BUILD)/gds/dco_core.gds
	$(PYTHON_EXE) tools/plot_layout.py $< doc/dco_core_layout.png

test: all
	$(PYTHON) -m pytest -q -n 8 --dist load tests

# Main job: the whole transistor loop at the typical corner
loop: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# Main job: the edge-by-edge model at the typical corner, from the blocks' own benches
model: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# Settling run and in-lock run at the typical corner
settle: all
	$(SIGNOFF) sim $(CONFIG) settle --corner tt

inlock: all
	$(SIGNOFF) sim $(CONFIG) inlock --corner tt

# Transistor loop against the model from one preset, 16 ps off
agree: all
	$(SIGNOFF) sim $(CONFIG) agree --corner tt

# Reference spur: the drawn core driven by the model's locked code sequence
spur: all
	$(SIGNOFF) sim $(CONFIG) spur --corner tt

# Controller RTL in Icarus and Verilator, closed around the model
logic: all
	$(SIGNOFF) sim $(CONFIG) logic

# Each block's own bench once at the crossings of the specification's ranges, outside CI
crossings: behav
	$(SIGNOFF) sim benches/crossings.toml dco div bias clkbuf bbpd tail --corner ss_cold,ff_hot,ss_bcs,ff_wcs --samples 0 -j 3 --out $(BUILD)/crossings

# Model sweeps outside CI, one block parameters file a corner
MODEL_PARAMS ?= tests/cases/model_params_tt.json
MODEL_RUN := NUMBA_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m

model-coldstarts:
	@test -n "$(MODEL_PARAMS)" || { echo "MODEL_PARAMS names no block parameters file"; exit 1; }
	for file in $(MODEL_PARAMS); do echo "== $$file"; $(MODEL_RUN) model.coldstarts $$file --starts 100 || exit 1; done

model-lossoflock:
	@test -n "$(MODEL_PARAMS)" || { echo "MODEL_PARAMS names no block parameters file"; exit 1; }
	for file in $(MODEL_PARAMS); do echo "== $$file"; $(MODEL_RUN) model.lossoflock $$file --seeds 1000 || exit 1; done

# Track fast gear's Ki against the loop bench's starts and the hand-over, written to doc/
trackfast-sweep: venv
	$(MODEL_RUN) model.trackfast tests/cases/model_params_tt.json --out doc/track_fast.rst

# Phase error plot from the loop bench of the last whole sign-off run
plot-loop:
	PYTHONPATH=. $(PYTHON) tools/plot_loop.py $(BUILD)/signoff/thiloq/spec/loop/tt/loop/loop.txt doc/loop_lock.png

signoff: all
	$(SIGNOFF) run $(CONFIG)

# Both configurations; the drawn core's short run goes alongside the whole PLL's
check: test
	status=0; $(SIGNOFF) run signoff/dco_core.toml > $(BUILD)/dco_core_signoff.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	wait $$core || status=$$?; \
	echo "--- signoff/dco_core.toml"; cat $(BUILD)/dco_core_signoff.log; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
