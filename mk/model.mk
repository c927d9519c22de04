# Verilog-A model of the detector, compiled by OpenVAF

MODEL_OSDI := build/model/yelenv.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/yelenv.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Bit errors of the model over modulation index and carrier amplitude, 2000 bits a point at each
# corner, with the model's curves. Too long for CI: its results are committed in doc/ with the run
# that made them.
BER_RUN ?= the model and noise benches of signoff/yelenv.toml at commit $(shell git rev-parse --short HEAD)

.PHONY: ber-map
ber-map: all
	$(PYTHON) -m yelenv.ber_map --run "$(BER_RUN)"
