# ------------------------------------------------------------------------------------------
# flow.mk  stock OpenROAD flow of the sequencer (the flow bench)
# ------------------------------------------------------------------------------------------

.PHONY: flow-bench flow-unit flow-clean

# Only the six figures reach stdout; every run starts the flow from scratch in build/flow.
flow-bench:
	@bash flow/run_flow.sh

flow-unit:
	$(PYTHON) -m pytest -q tests/test_flow_report.py

flow-clean:
	rm -rf build/flow
