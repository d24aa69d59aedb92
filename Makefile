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

.PHONY: all venv logic layout extracted layout-png gmid demo blocks range offset drift flow datasheet model-params test signoff check clean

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

# lna_in and lna_vga drawn (build/gds/*.gds, never committed)
layout: venv
	$(PYTHON) layout/draw.py

# extracted netlists with parallel fingers merged (m=), which the top's benches simulate, and
# the drawn metal's series resistance that the extraction (capacitance only) leaves out, from
# layout/draw.py's estimate (build/gds/wire_estimate.json) as rwire_* resistors
extracted: layout
	for cell in lna_in lna_vga; do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) scripts/merge_parallel.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	  $(PYTHON) scripts/wire_series.py build/gds/wire_estimate.json $$cell \
	    build/extracted/$${cell}_merged.spice build/extracted/$${cell}_m.spice || exit 1; done

# the layout pictures in docs/
layout-png: venv
	$(PYTHON) layout/draw.py --png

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
	  --label "rf bench at tt, lna_in and lna_vga extracted, commit $$(git rev-parse --short HEAD)"
	$(PYTHON) layout/draw.py --png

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

check: test signoff

clean:
	rm -rf build
