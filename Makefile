# ------------------------------------------------------------------
# Makefile: build, tests and sign-off of tiller-tap
# ------------------------------------------------------------------

BUILD   ?= build
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Eight ngspice runs side by side on eight cores each took a quarter more
# CPU time than one alone, and four an eighth more, so signoff runs at
# most six at once.
JOBS    ?= $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))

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
		signoff run -j $(JOBS) $$config || exit 1; \
	done

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
