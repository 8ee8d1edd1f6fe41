# ------------------------------------------------------------------
# Makefile: build, tests and sign-off of tiller-tap
# ------------------------------------------------------------------

BUILD   ?= build
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# A whole-circuit run holds about 3 GB, so eight at once could fill the
# machine's memory. Six at once cost 3.8 CPU-s a simulated ns in the whole
# run of 02b503e, against 2.7 for a 40 ns run at tt beside two others.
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
