# ------------------------------------------------------------------
# flow.mk: stock OpenROAD flow of the sequencer and its figures
# ------------------------------------------------------------------

FLOW_WORK := $(BUILD)/flow

.PHONY: flow

# Runs every stage from an empty folder, then prints route_violations,
# the worst setup and hold slack of the slow and fast corners, and the
# design area.
flow:
	$(PYTHON) flow/run.py $(FLOW_WORK)
	$(PYTHON) -m tillertap.flowreport $(FLOW_WORK)
