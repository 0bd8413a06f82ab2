# shuteye-clock
CORNER ?= tt
TEMP ?= 27
VDD ?= 3.0
CONFIG := signoff/shuteye.toml
PYTHON ?= python3

.PHONY: sim test pytest signoff pending nagata span comparator

sim:
	signoff sim $(CONFIG) osc --corner $(CORNER) --at temp=$(TEMP) --at vdd=$(VDD) --out build/sim

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

# every configuration, whole; SIGNOFF OPEN still exits 0
signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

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

.PHONY: layout lub extract layout-plot

layout:
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/core.py -rd out=build/layout

# DRC, LVS, extraction and the core's bench on the extracted netlist
extract: layout
	signoff run -j 2 signoff/core.toml

layout-plot: layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/plot.py -rd gds=build/layout/shuteye_core.gds -rd png=doc/plots/core_layout.png

# LU.b as the rule reads, which the kit's deck checks only in part
lub:
	$(PYTHON) layout/latchup.py build/layout/shuteye_core.gds shuteye_core
