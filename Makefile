# ------------------------------------------------------------------------------
#  Makefile  Kaimir build, tests and sign-off
# ------------------------------------------------------------------------------
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON  ?= python3

.PHONY: all rtl frame shunts logic flow model layout layout-png extract crossings test pytest signoff pending plots clean

all: frame

# Sequencer for d_cosim
rtl: build/kaimir_seq_cosim.vvp

build/kaimir_seq_cosim.vvp: rtl/kaimir_seq.sv rtl/kaimir_seq_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/kaimir_seq.sv rtl/kaimir_seq_cosim.sv

# Channel at typical with the specification's shunts, and its eight readings
frame: rtl extract
	signoff sim signoff/kaimir.toml frame --corner tt
	@$(PYTHON) benches/frame_table.py

# Channel with the detector model's heaviest shunt, outside CI
shunts: rtl extract
	signoff sim signoff/kaimir.toml frame --corner tt,ss_cold,ff_hot --at r_shunt=10meg -j 3

# Sequencer bench in Icarus
build/kaimir_seq_tb.vvp: rtl/kaimir_seq.sv tests/logic/kaimir_seq_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/kaimir_seq.sv tests/logic/kaimir_seq_tb.sv

logic: build/kaimir_seq_tb.vvp
	vvp -n build/kaimir_seq_tb.vvp

# Sequencer through the stock OpenROAD flow, slow and fast corners
flow:
	$(PYTHON) flow/kaimir_seq_flow.py --work build/flow

# Model tables at typical, beside any transistor run under build/
model: rtl extract
	signoff sim signoff/kaimir.toml model --corner tt
	$(PYTHON) -m model table build/signoff/kaimir.sim.model/spec/model/tt/params.json --run build/signoff/kaimir

# Core layout with the kit's PCells, in KLayout's Python
layout:
	$(PYTHON_EXE) layout/kaimir_core.py build/gds

layout-png: layout
	$(PYTHON_EXE) layout/kaimir_png.py build/gds doc

# Extracted core for the channel's benches, one device a merged finger group
CORE := kaimir_amp kaimir_rst kaimir_cfb

extract: layout
	signoff extract signoff/core.toml $(CORE)
	@mkdir -p build/merged
	@for cell in $(CORE); do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# Device and passive crossings, outside CI
crossings: rtl extract
	signoff run crossings/kaimir_cross.toml

# Tests and sign-off
test: rtl extract pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@status=0; for config in $(RUNS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@grep -v '^#' signoff/pending

# Datasheet plots from one run's logs
RUN ?= build/signoff/kaimir

plots:
	$(PYTHON) doc/plots.py $(RUN) --out doc $(if $(LABEL),--label "$(LABEL)")

clean:
	rm -rf build
