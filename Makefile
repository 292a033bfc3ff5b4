CORNER ?= tt
CONFIG := signoff/cutlna.toml
CONFIGS := $(filter-out signoff/corners.toml %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise op off

.PHONY: all sim $(BENCHES) test signoff check pending

all: check

# One bench at one corner, while designing
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Every bench at one corner
sim:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

test:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

check: test signoff pending
