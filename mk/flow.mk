.PHONY: flow

# the logic through ORFS on 2 cores, with its routing, DRC and slack figures
flow:
	bash flow/run_flow.sh
