# ------------------------------------------------------------------
# Makefile: build, tests and sign-off of tiller-tap
# ------------------------------------------------------------------

BUILD   ?= build
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tap test signoff check clean

all: sequencer

include mk/*.mk

# main job: the tap bench at typical
tap: all
	signoff sim signoff/tiller_tap.toml tap --corner tt

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf $(BUILD)
