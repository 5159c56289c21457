# MACWIN

PYTHON ?= python3
CORNERS = tt ss_cold ss_hot ff_cold
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM = build/signoff/macwin.sim

.PHONY: deps test pytest signoff conversion lna two_tone gds layout_png clean

# Install the Python packages
deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Run the unit tests and the whole sign-off
test: deps pytest signoff

pytest: gds
	$(PYTHON) -m pytest -v tests

signoff: gds
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Convert at typical in both modes and plot the IF spectrum
conversion: deps gds
	signoff sim signoff/macwin.toml conversion --corner tt
	$(PYTHON) -m macwin.plot spectrum $(SIM).conversion/spec/conversion/tt build/if_spectrum.png

# LNA gain and noise figure at every corner
lna: deps gds
	@for corner in $(CORNERS); do \
		signoff sim signoff/macwin.toml lna --corner $$corner || exit 1; \
	done

# Transistor two-tone run in low gain, a record outside CI
two_tone: deps
	@for corner in tt ss_cold; do \
		signoff sim benches/records.toml two_tone --corner $$corner || exit 1; \
	done

# Draw the mixer core
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

gds: build/gds/mixer_core.gds

build/gds/mixer_core.gds: layout/mixer_core.py
	$(KLAYOUT) -r layout/mixer_core.py

# Render the core for the documents
layout_png: gds
	$(KLAYOUT) -r layout/render.py

clean:
	rm -rf build
