PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

vvp = build/sequencer.vvp build/sequencer_rows11.vvp

.PHONY: all rtl layout layout-plot frame check sweep gmid plots clean

all: rtl layout frame

rtl: $(vvp)

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

build/sequencer_rows11.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -P sequencer.ROWS=11 -o $@ $<

layout:
	$(PYTHON) layout/core.py build/gds

layout-plot: layout
	$(PYTHON_EXE) doc/layout_plot.py --gds build/gds --output doc/layout.png

frame: rtl
	$(SIGNOFF) sim signoff/locds.toml readout --corner $(CORNER)

configs = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: rtl layout
	status=0; for config in $(configs); do $(SIGNOFF) run $$config || status=1; done; exit $$status

sweep: rtl
	$(PYTHON) -m model.sweep

gmid:
	$(PYTHON) sizing/gmid.py --output sizing/gmid_tt.csv --plot doc/gmid.png

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
