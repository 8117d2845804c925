IVERILOG ?= iverilog
PYTHON ?= python3
BENCHES = sparam rf_stability compression operating function startup stability

.PHONY: all setup test layout extract layout-plot results signoff crossed flow clean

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
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scikit-rf pytest gdstk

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

# the decoder through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh build/flow

clean:
	rm -rf build
