# Logic through the stock OpenROAD flow

.PHONY: flow

flow:
	sh flow/run_flow.sh
