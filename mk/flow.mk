# Calibration logic through the stock OpenROAD flow

.PHONY: flow

# Prints route_violations, setup_slack_ns and hold_slack_ns, and exits non-zero
# when a stage fails or a figure cannot be read.
flow:
	python3 flow/run_flow.py
