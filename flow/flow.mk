# Controller through the stock OpenROAD flow, the ctrl_flow bench of signoff/adc.toml
.PHONY: ctrl-flow

ctrl-flow:
	$(PYTHON) flow/ctrl_flow.py
