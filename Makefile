PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

vvp = build/sequencer.vvp build/sequencer_rows11.vvp build/row_timing.inc

.PHONY: all rtl layout lef layout-plot frame test check crossings sweep gmid plots plotting clean noise-check

all: rtl layout frame

rtl: $(vvp)

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

build/sequencer_rows11.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -P sequencer.ROWS=11 -o $@ $<

build/sequencer_rows21.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -P sequencer.ROWS=21 -o $@ $<

# the benches take the row timing from the sequencer
build/row_timing.inc: rtl/sequencer.sv model/timing.py
	$(PYTHON) -m model.timing $@

layout:
	$(PYTHON) layout/locds.py build/gds

# the macro's abstract, written by Magic from its GDS
lef: layout
	mkdir -p build/lef
	cd build/lef && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/lef.tcl > magic.log 2>&1
	test -s build/lef/locds.lef

layout-plot: layout
	$(PYTHON_EXE) doc/layout_plot.py --gds build/gds --output doc/layout.png

frame: rtl layout
	$(SIGNOFF) sim signoff/locds.toml readout --corner $(CORNER)

configs = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

tests = (status=0; for script in tests/noise_model.py tests/rawfile.py tests/operating_point.py tests/trim_choice.py tests/switch_ktc.py tests/trim_header.py tests/held_bias.py tests/noise_check.py tests/trim_holds.py tests/wake_bias.py; do $(PYTHON) $$script || status=1; done; exit $$status)

test: rtl layout
	$(tests)

# the configurations run side by side, each into its own log, printed in turn when all have ended
check: rtl layout lef
	status=0; $(tests) || status=1; \
	mkdir -p build/check; \
	for config in $(configs); do \
		name=$$(basename $$config .toml); rm -f build/check/$$name.status; \
		( $(SIGNOFF) run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; wait; \
	for config in $(configs); do \
		name=$$(basename $$config .toml); cat build/check/$$name.log; \
		test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

# each block's shortest bench at the crossings of the ranges, outside CI
crossing_corners = ff_low_supply ff_cap_high ss_cap_low
crossing_benches = readout wake wake_trim wake_dark wake_poweron flush powerdown settling history linearity model

# one target a corner, so that make -j3 crossings runs the corners side by side
crossings: $(addprefix crossings-,$(crossing_corners))

crossings-%: rtl layout
	for bench in $(crossing_benches); do $(SIGNOFF) sim crossings/locds.toml $$bench --corner $* --out build/crossings/$*/$$bench || exit 1; done
	$(SIGNOFF) sim crossings/core.toml core_settling --corner $* --out build/crossings/$*/core_settling

# readout noise in the time domain, outside CI; GROUPS lists the groups also run alone (pixel sink bias follower trim)
noise-check: rtl layout build/sequencer_rows21.vvp
	NOISE_GROUPS="$(or $(GROUPS),bias)" $(SIGNOFF) sim checks/noise.toml noise_check --corner $(CORNER)

sweep: rtl
	$(PYTHON) -m model.sweep

# matplotlib is needed by the plotting targets only
plotting:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

gmid: plotting
	$(PYTHON) sizing/gmid.py --output sizing/gmid_tt.csv --plot doc/gmid.png

plots: plotting
	SIGNOFF=$(SIGNOFF) $(PYTHON) doc/plots.py

clean:
	rm -rf build
