CORNER ?= tt
CONFIG := signoff/cutlna.toml
CONFIGS := $(filter-out signoff/corners.toml %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp step noise noise_terms op off model gain_change mixer kick
VENV := build/venv

# Post scripts run as python3, so the environment's interpreter comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

# The machine points PDK at another kit
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all sim $(BENCHES) test signoff pending check

all: check

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Every bench judges the extracted core, so each one draws the core first
# One bench at one corner
$(BENCHES): $(VENV)/installed layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Every bench at one corner, in one call, so the core is extracted once
# A row held at tt only (power) is judged at the chosen corner as well, and a miss there makes
# signoff sim exit 1. A missed stretch row does not
sim: $(VENV)/installed layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) -j 8

test: $(VENV)/installed
	python3 -m pytest -q tests

signoff: $(VENV)/installed layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

check: test rules signoff pending

# LAYOUT
# IHP's PCells load only inside KLayout, with the kit's technology folder on KLAYOUT_PATH
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout plots-layout

layout: build/gds/cutlna_core.gds

build/gds/cutlna_core.gds: layout/cutlna_core.py
	$(KLAYOUT) -r layout/cutlna_core.py

plots-layout: build/gds/cutlna_core.gds
	$(KLAYOUT) -r layout/plot_layout.py

# DESIGN BENCHES
# No row reads them, so sim and signoff leave them out
DESIGN_BENCHES := load lo_leak

.PHONY: $(DESIGN_BENCHES) crossings

$(DESIGN_BENCHES): $(VENV)/installed layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# Schematic two-tone at typical, recorded beside the model's IIP3
.PHONY: two_tone plots

two_tone: $(VENV)/installed
	signoff sim $(CONFIG) two_tone --corner tt --schematic --samples 0

# Datasheet curves from the last signoff run
plots: $(VENV)/installed plots-layout
	python3 tools/plots.py build/signoff/cutlna doc

# Run by hand, never in CI: each bench once at the crossings that the sign-off corners leave out
crossings: $(VENV)/installed layout
	python3 tools/crossings.py

# LAYOUT RULES
# Latch-up reach, wide-metal spacing and finger count, which DRC and LVS leave out
.PHONY: rules

rules: $(VENV)/installed layout
	python3 layout/check_rules.py build/gds/cutlna_core.gds cells/cutlna_core.sp
