# ------------------------------------------------------------------------------------------
# datasheet.mk  results of a whole sign-off run and the datasheet
# ------------------------------------------------------------------------------------------

PYTHON ?= python3

.PHONY: results datasheet-build

# ---- results of a run ---------------------------------------------------------------------
# RUN names the sign-off run, for example make results RUN=ci8
results:
	@test -n "$(RUN)" || { echo "make results: RUN=name is required"; exit 1; }
	$(PYTHON) scripts/collect_results.py --run $(RUN) --signoff build/signoff --runs build/runs

# ---- datasheet ----------------------------------------------------------------------------
# The settling picture reruns the amp bench, so the drawn amplifier and netlists come first.
datasheet-build: netlists layout-build
	$(PYTHON) scripts/datasheet.py
