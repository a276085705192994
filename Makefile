# Heliq: `make` writes every committed view and signs off the laid-out cells (CELLS); `make test` runs the tests.
# The biquad and its blocks are netlists simulated in ngspice: no GDS, LEF or sign-off of them (UNMET.md).
# The first use makes its own venv (.venv) from the pinned requirements.txt.
SHELL := /bin/bash
PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
# the laid-out cells: `make` writes each one's netlist, LEF, GDS and picture and runs every sign-off step on it
CELLS := gm_stage
NPROC := $(shell nproc 2>/dev/null || echo 2)
MAKEFLAGS += --jobs=$(NPROC) --output-sync=target
# the Python steps run this many tool runs in parallel (make NPROC=2 limits both)
export HELIQ_JOBS := $(NPROC)
GEN_SRC := $(shell find heliq -name '*.py') spec/limits.toml
N ?= 100
FUZZ_VIEWS := views/fuzz/fuzz.md views/fuzz/fuzz.json

.PHONY: all help kit venv views gds png drc drc-klayout drc-magic npc vias latchup lvs pex lef signoff report devices biquad qtuning attempts dr interface startup recheck fuzz test clean
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:

all: report png devices biquad qtuning attempts dr interface startup $(FUZZ_VIEWS) ## the laid-out cells' views, sign-off, reports and pictures; device tables; the biquad's netlist and simulations (tuning, Q, amplifier designs, DR, interface, start-up; not laid out); fuzz

help: ## list the targets
	@grep -hE '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 14
	@echo "CELLS, the laid-out cells that views, png, the sign-off steps and report act on: $(CELLS)."
	@echo "The biquad and its blocks are netlists with no layout: no GDS, LEF or sign-off of them (UNMET.md)."

# The kit and tool check runs first, with the base Python, before the venv and before any view, sign-off or test:
# every target that needs the venv waits for it (order-only), so `make` and `make test` stop on a missing kit or tool.
kit: ## check the kit ($PDK_ROOT/$PDK = sky130A, every file the flows read) and the tools on PATH; fails naming what is missing
	@$(PYTHON_BASE) -m heliq.kit

$(STAMP): requirements.txt | kit
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@
venv: $(STAMP) ## make the venv from requirements.txt

# Per-cell rules (GNU make allows one % per pattern target, so these are stamped out per cell).
STEPS := drc-klayout drc-magic npc vias latchup lvs pex lef
define cell_rules
views/$(1)/$(1).spice views/$(1)/$(1).lef build/$(1)/$(1).gds &: $$(STAMP) $$(GEN_SRC)
	$$(PY) -m heliq views $(1)
build/$(1)/$(1).png: build/$(1)/$(1).gds
	$$(PY) -m heliq png $(1)
$$(foreach s,$$(STEPS),build/$(1)/signoff/$$(s).json): build/$(1)/signoff/%.json: build/$(1)/$(1).gds views/$(1)/$(1).spice views/$(1)/$(1).lef $$(wildcard benches/*.spice flow/*)
	$$(PY) -m heliq $$* $(1)
endef
$(foreach c,$(CELLS),$(eval $(call cell_rules,$(c))))

views: $(foreach c,$(CELLS),views/$(c)/$(c).spice views/$(c)/$(c).lef build/$(c)/$(c).gds) ## SPICE netlist, LEF and GDS of each laid-out cell (CELLS)
png: $(foreach c,$(CELLS),build/$(c)/$(c).png) ## PNG picture of each laid-out cell (CELLS)
$(foreach s,$(STEPS),$(eval $(s): $(foreach c,$(CELLS),build/$(c)/signoff/$(s).json)))
drc-klayout: ## KLayout DRC, the kit deck once per rule group of signoff.klayout_drc_groups (feol, beol, offgrid)
drc-magic: ## Magic DRC in the style signoff.magic_drc_style (drc(full)), read back from Magic
npc: ## own check: poly contacts inside NPC
vias: ## own check: vias between wide wires have at least two cuts
latchup: ## own check: largest diffusion-to-tap distance (LU.2 / LU.3)
lvs: ## Magic extraction + netgen LVS (JSON verdict)
pex: ## Magic RC extraction + ngspice re-simulation against the schematic
lef: ## own check: the written LEF read back against the written GDS (pins on their labels and metal, kinds, SIZE)
drc: drc-klayout drc-magic npc vias latchup ## all DRC gates of the laid-out cells
signoff: drc lvs pex lef ## every sign-off gate of the laid-out cells

report: signoff ## views/<cell>/signoff.md from the sign-off results
	@for c in $(CELLS); do $(PY) -m heliq report $$c || exit 1; done

DEVICE_VIEWS := views/devices/sky130_fd_pr__nfet_01v8.npz views/devices/sky130_fd_pr__pfet_01v8.npz views/devices/tables.md
$(DEVICE_VIEWS) &: $(STAMP) benches/device_sweep.spice heliq/sizing/devices.py heliq/views/devices_md.py spec/limits.toml
	$(PY) -m heliq devices
devices: $(DEVICE_VIEWS) ## gm/Id device tables (views/devices/, every corner)

views/biquad/biquad.spice: $(STAMP) $(GEN_SRC)
	$(PY) -m heliq biquad --netlist-only
BIQUAD_VIEWS := $(addprefix views/biquad/,operating_points.json tuning.json tuning.md headroom.md plots/tuning.png)
$(BIQUAD_VIEWS) &: views/biquad/biquad.spice $(wildcard benches/biquad_*.spice) $(GEN_SRC)
	$(PY) -m heliq biquad
biquad: $(BIQUAD_VIEWS) ## biquad netlist, tuning search at every corner, operating points, tuning/headroom tables, plot
Q_VIEWS := $(addprefix views/biquad/,q_tuning.json q_tuning.md plots/q_tuning.png)
$(Q_VIEWS) &: views/biquad/tuning.json $(wildcard benches/biquad_*.spice) $(GEN_SRC)
	$(PY) -m heliq qtuning
qtuning: $(Q_VIEWS) ## Q by VCQN/VCQP at 50 MHz (ends at 15 corners, sweeps, halves), stability, DR at Q 0.7 / 3 at 3 corners
DR_VIEWS := $(addprefix views/biquad/,dr.json dr.md)
$(DR_VIEWS) &: views/biquad/tuning.json $(wildcard benches/biquad_*.spice) $(GEN_SRC)
	$(PY) -m heliq dr
dr: $(DR_VIEWS) ## dynamic range at the Q set by sizing at the DR corners (noise, 1 % THD, top devices)
ATT_VIEWS := $(addprefix views/biquad/,dr_attempts.json dr_attempts.md)
$(ATT_VIEWS) &: views/biquad/tuning.json $(wildcard benches/biquad_*.spice) $(GEN_SRC)
	$(PY) -m heliq attempts
attempts: $(ATT_VIEWS) ## the Q-enhancement amplifier designs side by side: Q range, Q = 3, DR (tt/27 C, ff/125 C)
IF_VIEWS := $(addprefix views/biquad/,interface.json interface.md)
$(IF_VIEWS) &: views/biquad/tuning.json $(wildcard benches/biquad_*.spice) $(GEN_SRC)
	$(PY) -m heliq interface
interface: $(IF_VIEWS) ## two-stage chain at every corner and setting, power-up transients of the bias lines
SU_VIEWS := $(addprefix views/biquad/,startup.json startup.md plots/startup.png)
$(SU_VIEWS) &: views/biquad/tuning.json views/biquad/dr.json $(wildcard benches/biquad_*.spice) $(GEN_SRC)
	$(PY) -m heliq startup
startup: $(SU_VIEWS) ## start-up within 100 us of power-up: 15 corners x 4 ramps, time constants, drift under signal, filter designs

$(FUZZ_VIEWS) &: $(STAMP) $(GEN_SRC) $(wildcard flow/*)
	$(PY) -m heliq fuzz --n 100
fuzz: $(STAMP) ## N random valid parameter sets per layout primitive, signed off in DRC and LVS (views/fuzz/fuzz.md; make fuzz N=100)
	$(PY) -m heliq fuzz --n $(N)

recheck: $(STAMP) ## CI's short form: the biquad's committed figures of the spec table re-simulated at their settings, held against the committed values and the spec (make test runs it too)
	$(PY) -m heliq recheck

test: $(STAMP) ## after the kit check, run the tests (parameters, geometry, sign-off gates, damaged layouts, the short form of every bench); a skip fails
	$(PY) -m pytest -q tests

clean: ## remove build/ (keeps the venv)
	rm -rf build
