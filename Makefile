# MACWIN

PYTHON ?= python3
CORNERS = tt ss_cold ss_hot ff_cold
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM = build/signoff/macwin.sim

.PHONY: deps test pytest signoff conversion lna two_tone bias_headroom crossings clean

# Install the Python packages
deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Run the unit tests and the whole sign-off
test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Convert at typical in both modes and plot the IF spectrum
conversion: deps
	signoff sim signoff/macwin.toml conversion --corner tt
	$(PYTHON) -m macwin.plot spectrum $(SIM).conversion/spec/conversion/tt build/if_spectrum.png

# LNA gain and noise figure at every corner
lna: deps
	@for corner in $(CORNERS); do \
		signoff sim signoff/macwin.toml lna --corner $$corner || exit 1; \
	done

# Transistor two-tone run in low gain, a record outside CI
two_tone: deps
	@for corner in tt ss_cold; do \
		signoff sim benches/records.toml two_tone --corner $$corner || exit 1; \
	done

# Reference current and device margins over the supply and temperature range
bias_headroom: deps
	signoff sim benches/records.toml bias_headroom -j 2

# Shortest benches at the crossings of the ranges, a record outside CI
crossings: deps
	$(PYTHON) -m macwin.crossings -j 2

clean:
	rm -rf build
