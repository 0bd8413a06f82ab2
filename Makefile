# shuteye-clock
CORNER ?= tt
TEMP ?= 27
VDD ?= 3.0
CONFIG := signoff/shuteye.toml
PYTHON ?= python3

.PHONY: sim test pytest signoff pending nagata span comparator corner-study model trim-table logic reset flow jitter datasheet-plots

sim: netlist model
	signoff sim $(CONFIG) osc --corner $(CORNER) --at temp=$(TEMP) --at vdd=$(VDD) --out build/sim

test: pytest signoff lub pending

pytest: model
	$(PYTHON) -m pytest -q

# every configuration, whole; SIGNOFF OPEN still exits 0
signoff: netlist model
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the oscillator's Verilog-A model
MODEL_OSDI := build/model/shuteye_osc.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/shuteye_osc.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# code-to-frequency table of the model at one corner, parameters from the
# block runs of the model bench there; a missed row still leaves the table
trim-table: netlist model
	-signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/trim-table/$(CORNER)
	$(PYTHON) scripts/trim_table.py build/trim-table/$(CORNER)/spec/model/$(CORNER)/trim_table.csv build/trim_table_$(CORNER).csv

# test-mode logic: the logic bench around the model, the reset test and the flow
logic: model
	$(PYTHON) -m shuteye.logic build/logic

reset:
	$(PYTHON) -m shuteye.reset build/reset

flow:
	$(PYTHON) -m shuteye.flow build/flow

# clock jitter, an estimate from .noise at one corner
jitter: netlist model
	signoff sim $(CONFIG) jitter --corner $(CORNER) --out build/jitter

# the datasheet's curves from the drift and model runs of the last make test
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/shuteye/spec doc/plots

# one Nagata cell at three corners, and its two plots
nagata:
	signoff sim $(CONFIG) nagata_cell --corner tt,ss,ff --out build/nagata
	$(PYTHON) scripts/plot_nagata_cell.py build/nagata/spec/nagata_cell

# transistor span from the whole oscillator at codes 0 and 31
# The osc rows miss at these codes by design, so signoff's exit status is
# ignored here, and span.py fails on a run that printed no frequency.
span:
	-signoff sim $(CONFIG) osc --corner tt --at code=0,31 --out build/span
	$(PYTHON) scripts/span.py build/span/spec/osc

comparator:
	signoff sim $(CONFIG) comparator --corner tt --out build/comparator

# drawn layouts, from layout/core.py on the kit's PCells
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout netlist lub extract layout-plot

# The kit's PCell library writes each preprocessed module to one fixed name
# in the temporary folder and removes it after, so two builds at once (the
# fault runs) race on it; each build gets a temporary folder of its own.
layout:
	@mkdir -p build/layout/tmp
	TMPDIR=$(abspath build/layout/tmp) KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/core.py -rd out=build/layout

# Magic's netlist of the core, then its unit transistors merged into m=
# devices, which the benches of signoff/shuteye.toml simulate
netlist: layout
	signoff extract signoff/core.toml shuteye_core
	$(PYTHON) layout/merge_units.py build/extracted/shuteye_core.spice build/extracted/shuteye_core_merged.spice

# DRC, LVS, extraction and the core's row, then the extracted reference
# and drift runs at every corner of the specification and both crossings
extract: netlist model
	signoff run -j 2 signoff/core.toml
	-signoff sim $(CONFIG) ref_supply --corner tt,ss,ff,ss_bcs,ff_wcs --out build/extract/ref_supply
	-signoff sim $(CONFIG) drift --corner tt,ss,ff,ss_bcs,ff_wcs --out build/extract/drift

layout-plot: layout
	@mkdir -p build/layout/tmp
	TMPDIR=$(abspath build/layout/tmp) KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/plot.py -rd gds=build/layout/shuteye_core.gds -rd png=doc/plots/core_layout.png

# LU.b as the rule reads, which the kit's deck checks only in part
lub: layout
	$(PYTHON) layout/latchup.py build/layout/shuteye_core.gds shuteye_core

# each block's shortest bench at the crossings of the specification's ranges,
# outside CI; the table is in doc/corner_study.md
corner-study: netlist
	-signoff sim scripts/corner_study.toml ref_supply trim_law comparator startup --samples 0 --corner ss_cold,ff_hot_low,sf,fs,ss_bcs,ff_wcs -j 4 --out build/corner_study
