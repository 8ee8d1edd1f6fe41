# ------------------------------------------------------------------
# layout.mk: drawn stage-2 bank and its picture
# ------------------------------------------------------------------

PYTHON_EXE ?= python3
BANK_GDS   := $(BUILD)/gds/bank.gds
BANK_PNG   := doc/bank_layout.png

.PHONY: layout layout-png

# the bank's sign-off reads the GDS, so the build draws it
all: layout

# The script takes seconds, so the GDS is always redrawn.
layout:
	@mkdir -p $(dir $(BANK_GDS))
	$(PYTHON_EXE) layout/bank.py $(BANK_GDS)

layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(BANK_GDS) $(BANK_PNG)
