CORNER ?= tt
CONFIG := signoff/cutlna.toml
CONFIGS := $(filter-out signoff/corners.toml %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise noise_terms op off
VENV := build/venv

# Post scripts run as python3, so the environment's interpreter comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

# The machine points PDK at another kit
export PDK := ihp-sg13g2

.PHONY: all sim $(BENCHES) test signoff pending check

all: check

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# One bench at one corner
$(BENCHES): $(VENV)/installed
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Every bench at one corner
sim: $(VENV)/installed
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

test: $(VENV)/installed
	python3 -m pytest -q tests

signoff: $(VENV)/installed
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

check: test signoff pending
