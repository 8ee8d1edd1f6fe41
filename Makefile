# ------------------------------------------------------------------
# Makefile: build, tests and sign-off of tiller-tap
# ------------------------------------------------------------------

BUILD   ?= build
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps tap test signoff check clean

all: deps sequencer

# Python packages the benches and tests import
deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp: pyproject.toml
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q -e ".[test]"
	@touch $@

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
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
