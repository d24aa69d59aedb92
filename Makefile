# dryad-step: make demo (rf bench at typical), make check (tests and sign-off)

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/dryad_step.toml
# the logic on its cells (transistors), and as the top's benches simulate it (XSPICE gates
# between its pin cells on transistors: scripts/ctrl_mixed.py)
LOGIC := build/logic/dryad_ctrl_cells.spice build/logic/dryad_ctrl_mixed.spice
PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export TMPDIR ?= /tmp

DRAWN_PHONY = layout-lna layout-peak_det layout-strongarm $(addprefix extracted-,lna_in lna_vga peak_det strongarm)
.PHONY: $(DRAWN_PHONY) all venv logic layout extracted layout-png wide-space gmid demo blocks range offset offset-sigma drift flow datasheet model-params test signoff check clean

all: logic

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

logic: $(LOGIC)

build/logic/dryad_ctrl.json: rtl/dryad_ctrl.sv rtl/dryad_ctrl_drive.v scripts/synth_ctrl.tcl
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c scripts/synth_ctrl.tcl

build/logic/dryad_ctrl_cells.spice: build/logic/dryad_ctrl.json scripts/ctrl_spice.py | venv
	$(PYTHON) scripts/ctrl_spice.py --name dryad_ctrl_cells $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

build/logic/dryad_ctrl_gates.json: build/logic/dryad_ctrl.json scripts/gates_ctrl.tcl
	yosys -q -l build/logic/gates.log -c scripts/gates_ctrl.tcl

build/logic/dryad_ctrl_mixed.spice: build/logic/dryad_ctrl.json build/logic/dryad_ctrl_gates.json \
		scripts/ctrl_mixed.py scripts/ctrl_spice.py | venv
	$(PYTHON) scripts/ctrl_mixed.py build/logic/dryad_ctrl.json build/logic/dryad_ctrl_gates.json \
	  $(STDCELL)/spice/sg13g2_stdcell.spice $@

# the drawn blocks (build/gds/*.gds, never committed): lna_in and lna_vga by layout/draw.py,
# peak_det and strongarm by their own scripts; layout/kit.py holds what they share
DRAWN := lna_in lna_vga peak_det strongarm
layout: layout-lna layout-peak_det layout-strongarm

layout-lna: venv
	$(PYTHON) layout/draw.py

layout-peak_det layout-strongarm: layout-%: venv
	$(PYTHON) layout/$*.py

# extracted netlists with parallel fingers merged (m=), which the top's benches simulate, and
# the drawn metal's series resistance that the extraction (capacitance only) leaves out, from
# the layout script's estimate (build/gds/wire_estimate*.json) as rwire_* resistors
extracted: $(addprefix extracted-,$(DRAWN))

extracted-lna_in extracted-lna_vga: layout-lna
extracted-peak_det: layout-peak_det
extracted-strongarm: layout-strongarm
ESTIMATE_lna_in := build/gds/wire_estimate.json
ESTIMATE_lna_vga := build/gds/wire_estimate.json

$(addprefix extracted-,$(DRAWN)): extracted-%:
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_parallel.py build/extracted/$*.spice build/extracted/$*_merged.spice
	$(PYTHON) scripts/wire_series.py $(or $(ESTIMATE_$*),build/gds/wire_estimate_$*.json) $* \
	  build/extracted/$*_merged.spice build/extracted/$*_m.spice

# the kit's wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f) on the drawn blocks: signoff's drc
# misses two wide lines side by side (scripts/wide_space.py), so this own check stands in
wide-space: layout
	$(PYTHON) scripts/wide_space.py $(foreach cell,$(DRAWN),build/gds/$(cell).gds $(cell))

# the layout pictures in docs/
layout-png: venv
	$(PYTHON) layout/draw.py --png
	$(PYTHON) layout/peak_det.py --png
	$(PYTHON) layout/strongarm.py --png

gmid: venv
	$(PYTHON) scripts/gmid.py

demo: logic venv extracted
	signoff sim $(CONFIG) rf --corner tt --samples 0

blocks: logic venv extracted
	for bench in lna_vga bias_dac peak_det strongarm ctrl; do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# Sdd21 at 4.5 GHz at every trim code (codes 0, 1, 14, 15 for the review), the power-up
# search's code (rf) and the bias reference's start-up (bias_dac) at the locked extremes and
# at the MOS corners paired with the opposite resistor corners (signoff/range.toml)
range: logic venv extracted
	signoff sim signoff/range.toml range rf bias_dac \
	  --corner ss_hot,ff_cold,ss_hot_rlo,ff_cold_rhi --samples 0 -j 2

# the comparator's input offset with the detector as its source, eight mismatch seeds at tt,
# ss_hot and ff_cold (benches/det_offset.sp; printed figures, no row)
offset: logic venv extracted
	signoff sim signoff/range.toml det_offset --corner tt,ss_hot,ff_cold --samples 8 -j 8 \
	  --out build/offset

# the model's offset term from that run (dryad_step/det_offset.json, generated here and
# committed): each corner's sigma over the eight seeds (scripts/offset_sigma.py)
offset-sigma: offset
	$(PYTHON) scripts/offset_sigma.py build/offset dryad_step/det_offset.json \
	  --run "make offset on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with changes'): det_offset bench, 8 seeds, peak_det and strongarm extracted"

# the power-up search at one end of -20 to 85 C, then Sdd21 at the found code at the other end
# and on a 5 C grid (benches/drift.sp; printed figures, no row), ss and ff at both ends
drift: logic venv extracted
	signoff sim $(CONFIG) drift --corner ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 4

# the logic through ORFS's stock flow on ihp-sg13g2 into build/flow (about 70 s); the flow
# bench runs the same script in its own folder
flow: logic venv
	flow/run.sh build/flow

# the model's parameters at the five corners for the logic bench (tests/cases/model_params,
# generated here and committed): the model bench's model_params.json of each corner
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
model-params: logic venv extracted
	signoff sim $(CONFIG) model --corner $$(echo $(CORNERS) | tr ' ' ,) --samples 0 -j 5 --out build/model-params
	mkdir -p tests/cases/model_params
	for corner in $(CORNERS); do \
	  cp build/model-params/spec/model/$$corner/model_params.json tests/cases/model_params/$$corner.json || exit 1; done

# the datasheet's plots (docs/plots) from an rf run at tt; RUN= an existing rf run folder
# skips the simulation
DATASHEET_RUN := build/datasheet/spec/rf/tt
datasheet: logic venv extracted
	@if [ -z "$(RUN)" ]; then signoff sim $(CONFIG) rf --corner tt --samples 0 --out build/datasheet; fi
	$(PYTHON) scripts/datasheet_plots.py $(or $(RUN),$(DATASHEET_RUN)) docs/plots \
	  --label "rf bench at tt, lna_in, lna_vga, peak_det and strongarm extracted, commit $$(git rev-parse --short HEAD)"
	$(MAKE) layout-png

test: logic venv
	$(PYTHON) -m pytest -q tests

# every configuration at once: the top takes all eight cores, each drawn block one more
# (the drawn blocks finish in minutes, then the top has the machine)
# range.toml is skipped: sweeps at corners beyond the lock's, no rows (make range)
signoff: logic venv extracted
	@mkdir -p build/logs
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/range.toml) continue;; esac; \
	  name=$$(basename $$config .toml); cores=1; \
	  [ $$name = dryad_step ] && cores=8; \
	  ( signoff run -j $$cores $$config > build/logs/signoff-$$name.log 2>&1; \
	    echo $$? > build/logs/signoff-$$name.status ) & \
	done; wait; \
	failed=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/range.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/signoff-$$name.log; \
	  [ "$$(cat build/logs/signoff-$$name.status)" = 0 ] || failed=1; \
	done; exit $$failed

check: test wide-space signoff

clean:
	rm -rf build
