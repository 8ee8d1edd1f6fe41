# ------------------------------------------------------------------
# sequencer.mk: sequencer co-simulation build and cocotb bench
# ------------------------------------------------------------------

PYTHON            ?= python3
SEQUENCER_SOURCES := rtl/sequencer_cosim.sv rtl/sequencer.sv
SEQUENCER_VVP     := $(BUILD)/sequencer/sequencer_cosim.vvp
SEQUENCER_BENCH   := $(BUILD)/sequencer/bench

.PHONY: sequencer sequencer-check

sequencer: $(SEQUENCER_VVP)

# The wrapper goes first so that its timescale covers the core as well.
$(SEQUENCER_VVP): $(SEQUENCER_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s sequencer_cosim -o $@ $(SEQUENCER_SOURCES)

# Prints the per-test table, then failures and unknown_outputs. Exits
# non-zero only when the bench could not run to its end.
sequencer-check:
	$(PYTHON) tests/sequencer/run_bench.py --build $(SEQUENCER_BENCH)
