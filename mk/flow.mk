# ------------------------------------------------------------------
# flow.mk: stock OpenROAD flow of the sequencer and its figures
# ------------------------------------------------------------------

FLOW_WORK := $(BUILD)/flow

.PHONY: flow

# Every stage runs again from an empty folder, about ten CPU-minutes on
# two threads. The reader fails on a missing report or section.
flow:
	$(PYTHON) flow/run.py $(FLOW_WORK)
	$(PYTHON) -m tillertap.flowreport $(FLOW_WORK)
