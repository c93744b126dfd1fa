# Datasheet from the last sign-off run
# DATASHEET_RUN is the run's folder and DATASHEET_RUN_NAME names it in the document; without a name, the run must
# have run on this tree's commit with no change to its inputs.
.PHONY: datasheet
DATASHEET_RUN ?= build/signoff/lasma

# The venv is named by its path, since project.mk, which defines PLOT_PYTHON, is read after this file
datasheet: model-tools $(BUILD)/venv/bin/python
	DATASHEET_RUN=$(DATASHEET_RUN) PLOT_PYTHON=$(abspath $(PLOT_PYTHON)) bash tools/datasheet/make_datasheet.sh
