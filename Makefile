# MACWIN

PYTHON ?= python3
JOBS ?= 2
CORNERS = tt ss_cold ss_hot ff_cold
comma := ,
empty :=
space := $(empty) $(empty)
CORNER_LIST = $(subst $(space),$(comma),$(CORNERS))
RECORDS = build/records
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM = build/signoff/macwin.sim

.PHONY: deps test pytest signoff conversion lna two_tone isolation_floor bias_headroom crossings \
	model_records lo_drive compression mode_switch s11_pads datasheet_records datasheet datasheet_plots gds layout_png current_density clean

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
two_tone: deps gds
	signoff sim benches/records.toml two_tone --corner tt,ss_cold -j $(JOBS) --out $(RECORDS)/two_tone

# Model against the transistors, a record outside CI
# The model's signoff sim may exit non-zero on a model row that fails, and
# the records go on to list it, because failures are recorded too.
model_records: deps gds two_tone
	-signoff sim signoff/macwin.toml model --corner $(CORNER_LIST) -j $(JOBS) --out $(RECORDS)/model
	$(PYTHON) -m macwin.model_records simulate -j $(JOBS)
	$(PYTHON) -m macwin.model_records write

# Conversion gain over the LO drive at every corner, a record outside CI
lo_drive: deps gds
	rm -rf $(RECORDS)/lo_drive
	$(PYTHON) -m macwin.drive_records simulate lo_drive -j $(JOBS)
	$(PYTHON) -m macwin.drive_records write lo_drive

# Transistor compression in both modes at every corner, a record outside CI
compression: deps gds
	rm -rf $(RECORDS)/compression
	$(PYTHON) -m macwin.drive_records simulate compression -j $(JOBS)
	$(PYTHON) -m macwin.drive_records write compression

# Datasheet
DATASHEET_RUNS = $(RECORDS)/datasheet
DATASHEET_BENCHES = cmfb s11 startup conversion isolation
DATASHEET_TABLES = doc/records/schematic.csv doc/records/extracted.csv
MODEL_TABLE = doc/records/model.csv

# Record the datasheet's benches on the schematic and on the extracted core
datasheet_records: deps gds
	rm -rf $(DATASHEET_RUNS)
	@for bench in $(DATASHEET_BENCHES); do \
		echo "datasheet_records: $$bench on the schematic core"; \
		signoff sim signoff/macwin.toml $$bench --schematic --corner $(CORNER_LIST) -j $(JOBS) \
			--out $(DATASHEET_RUNS)/schematic/$$bench || exit 1; \
		echo "datasheet_records: $$bench on the extracted core"; \
		signoff sim signoff/macwin.toml $$bench --corner $(CORNER_LIST) -j $(JOBS) \
			--out $(DATASHEET_RUNS)/extracted/$$bench || exit 1; \
	done
	$(PYTHON) -m macwin.datasheet collect schematic $(DATASHEET_RUNS)/schematic doc/records/schematic.csv
	$(PYTHON) -m macwin.datasheet collect extracted $(DATASHEET_RUNS)/extracted doc/records/extracted.csv
	$(PYTHON) -m macwin.datasheet s11 $(DATASHEET_RUNS)/extracted/s11 doc/datasheet_s11.png
	$(PYTHON) -m macwin.plot spectrum $(DATASHEET_RUNS)/extracted/conversion/spec/conversion/tt \
		doc/datasheet_if_spectrum.png

# Write the result tables and the gain plot from the recorded tables
datasheet: deps $(MODEL_TABLE)
	$(PYTHON) -m macwin.datasheet results doc/datasheet_results.rst $(DATASHEET_TABLES) $(MODEL_TABLE)
	$(PYTHON) -m macwin.datasheet gain doc/datasheet_gain.png $(DATASHEET_TABLES) --model $(MODEL_TABLE)

# Draw the plots that need the model's tables
datasheet_plots: deps $(MODEL_TABLE) doc/records/compression.csv
	$(PYTHON) -m macwin.datasheet gain doc/datasheet_gain.png $(DATASHEET_TABLES) --model $(MODEL_TABLE)
	$(PYTHON) -m macwin.datasheet noise doc/datasheet_noise.png $(MODEL_TABLE)
	$(PYTHON) -m macwin.datasheet compression doc/datasheet_compression.png doc/records/compression.csv

# Refuse to draw without the model's tables
$(MODEL_TABLE) doc/records/compression.csv:
	@echo "$@ is missing, and make model_records writes it" >&2
	@exit 1

# Layout
PDK_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT = KLAYOUT_PATH=$(PDK_KLAYOUT) klayout -zz

# Check the PDK before klayout runs, since without it klayout only reports a missing PCell
CHECK_PDK = @if [ -z "$(strip $(PDK_ROOT))" ]; then \
		echo "PDK_ROOT is unset or empty, so klayout cannot find the SG13G2 PCells" >&2; exit 1; \
	elif [ ! -d "$(PDK_KLAYOUT)" ]; then \
		echo "PDK_ROOT=$(PDK_ROOT) holds no $(PDK_KLAYOUT) folder" >&2; exit 1; \
	fi

# Drawn blocks
DRAWN = bias lna_core mixer_core if_buffer

gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/drawing.py
	$(CHECK_PDK)
	$(KLAYOUT) -r layout/$*.py

# Render the drawn blocks for the documents
layout_png: gds
	$(CHECK_PDK)
	@for cell in $(DRAWN); do \
		CELL=$$cell $(KLAYOUT) -r layout/render.py || exit 1; \
	done

# Each drawn block's DC current density at the fast hot crossing, on the nets of its GDS
current_density: gds
	@for cell in $(DRAWN); do \
		$(PYTHON) -m macwin.current_density build/gds/$$cell.gds --cell $$cell || exit 1; \
	done

# Numerical floor of the isolation testbench, without mismatch and in its samples
isolation_floor: deps gds
	signoff sim benches/records.toml isolation_floor --corner tt --samples 0 -j $(JOBS) \
		--out $(RECORDS)/isolation_floor_nominal
	signoff sim benches/records.toml isolation_floor --corner tt -j $(JOBS) \
		--out $(RECORDS)/isolation_floor
	$(PYTHON) -m macwin.records isolation_floor \
		$(RECORDS)/isolation_floor_nominal/spec/isolation_floor/tt \
		$(foreach sample,1 2 3 4 5 6 7 8 9 10,$(RECORDS)/isolation_floor/spec/isolation_floor/tt_sample_$(sample)) \
		> $(RECORDS)/isolation_floor.md
	cat $(RECORDS)/isolation_floor.md

# Input match with 0, 100 and 200 fF of pad at each RF pin, at every corner
S11_PADS = $(RECORDS)/s11_pads/spec/s11_pads
s11_pads: deps gds
	rm -rf $(RECORDS)/s11_pads
	signoff sim benches/records.toml s11_pads --corner $(CORNER_LIST) -j $(JOBS) --out $(RECORDS)/s11_pads
	{ echo "<!-- Generated by make s11_pads from signoff sim runs of benches/records.toml, do not edit -->"; \
		$(PYTHON) -m macwin.records s11_pads \
		$(foreach corner,$(CORNERS),$(foreach pad,0 100f 200f,$(S11_PADS)/$(corner)_pad_$(pad))); \
	} > doc/records/s11_pads.md
	cat doc/records/s11_pads.md

# Reference current and device margins over the supply and temperature range
bias_headroom: deps gds
	signoff sim benches/records.toml bias_headroom -j $(JOBS)

# Quad current and margins through a switch to low gain and back, a record outside CI
mode_switch: deps gds
	signoff sim benches/records.toml mode_switch --corner $(CORNER_LIST) -j $(JOBS) --out $(RECORDS)/mode_switch

# Shortest benches at the crossings of the ranges, a record outside CI
crossings: deps gds
	$(PYTHON) -m macwin.crossings -j $(JOBS)

clean:
	rm -rf build
