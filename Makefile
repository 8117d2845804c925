IVERILOG ?= iverilog
PYTHON ?= python3
BENCHES = sparam rf_stability compression operating function startup stability

.PHONY: all setup test layout extract layout-plot results signoff crossed flow records datasheet touchstone clean

all: build/rtl/decoder.vvp extract

build/rtl/decoder.vvp: rtl/decoder.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

# the steering array from the kit's npn13G2 cell, and its picture in doc/
layout:
	$(PYTHON) layout/vga_array.py build/layout/vga_array.gds

# magic's extraction of the array, with the schematic's thermal setting on every device
extract: layout
	signoff extract layout/magic.toml vga_array
	$(PYTHON) layout/extracted.py

layout-plot: layout
	klayout -zz -r layout/plot.py

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy scikit-rf pytest gdstk matplotlib

test:
	$(PYTHON) -m pytest -q

# every bench at the typical corner, schematic, and the table of its rows
results: all
	signoff sim signoff/onevane.toml $(BENCHES) --corner tt --samples 0 -j 4 --out build/results
	@cat build/results/spec/table.md

signoff: all
	signoff run signoff/onevane.toml

# crossings of the device and passive corners, outside CI, recorded in doc/crossed_corners.rst
crossed: all
	$(PYTHON) corners/crossed.py -j 4

# the fitted model over the band and through a power sweep of every state, the
# floating-load kick, both spiral forms' stability, the supply and the beam switching, at
# each corner, recorded in doc/records.rst
records: all
	$(PYTHON) model/records.py -j 4

# datasheet plots of the typical corner in doc/, from the sparam, compression, mismatch and switching runs
datasheet: all
	signoff sim signoff/onevane.toml sparam --corner tt --samples 0 -j 4 --out build/datasheet/sparam
	signoff sim signoff/onevane.toml compression --corner tt --samples 0 -j 4 --out build/datasheet/compression
	signoff sim signoff/onevane.toml sparam --corner tt --samples 30 -j 4 --out build/datasheet/mismatch
	signoff sim signoff/onevane.toml switching --corner tt --samples 0 -j 4 --out build/datasheet/switching
	$(PYTHON) -m measure.datasheet --runs build/datasheet --out doc

# touchstone files of the 16 states at the typical corner, in build/touchstone
touchstone: all
	signoff sim signoff/onevane.toml rf_stability --corner tt --samples 0 -j 4 --out build/touchstone/run
	$(PYTHON) -m measure.touchstone --run build/touchstone/run --out build/touchstone

# the decoder through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh build/flow

clean:
	rm -rf build
