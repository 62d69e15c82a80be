CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all test unit signoff conversion clean

include mk/logic.mk

all: logic-cosim logic-model

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit signoff

conversion: all
	signoff sim signoff/inuslope.toml convert --corner tt

clean:
	rm -rf build
