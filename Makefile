IVERILOG ?= iverilog
PYTHON ?= python3
BENCHES = sparam rf_stability compression operating function startup stability

.PHONY: all setup test results signoff clean

all: build/rtl/decoder.vvp

build/rtl/decoder.vvp: rtl/decoder.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scikit-rf pytest

test:
	$(PYTHON) -m pytest -q

# every bench at the typical corner, schematic, and the table of its rows
results: all
	signoff sim signoff/onevane.toml $(BENCHES) --corner tt --samples 0 -j 4 --out build/results
	@cat build/results/spec/table.md

signoff: all
	signoff run signoff/onevane.toml

clean:
	rm -rf build
