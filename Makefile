# fumarole-ladder build and checks

SIGNOFF ?= signoff
CONFIG := signoff/mixer.toml
VVP := build/range_ctrl.vvp

.PHONY: all rtl chain test measure signoff preroll crossings layout layout-png clean

all: rtl

# compile the range control for co-simulation
rtl: $(VVP)

$(VVP): rtl/range_ctrl.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# run the whole chain at the typical corner and print its figures
chain: rtl
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 0

# measurement library tests
measure:
	bash tests/measure.sh
	bash tests/noise.sh

# every check of the three configurations: the drawn core first, then the mixer with the
# crossing run beside it (its log is printed after the mixer's)
signoff: rtl layout
	@start=$$(date +%s); status=0; \
	$(SIGNOFF) run signoff/core.toml || status=1; \
	echo "signoff: core done after $$(( $$(date +%s) - start )) s"; \
	rm -f build/crossing_run.log build/crossing_run.rc; \
	( $(SIGNOFF) run signoff/crossing.toml >build/crossing_run.log 2>&1; echo $$? >build/crossing_run.rc ) & \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait; \
	cat build/crossing_run.log; \
	[ "$$(cat build/crossing_run.rc 2>/dev/null)" = 0 ] || { echo "signoff: the crossing run failed"; status=1; }; \
	echo "signoff: wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status

# what CI runs
test: rtl measure signoff

# every block's shortest bench and the chain at the crossings, outside CI
crossings: rtl
	bash scripts/crossings.sh

# long pre-roll runs, recorded in doc/preroll.md
preroll: rtl
	bash scripts/preroll.sh

# draw the mixer core
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mixer_core.tcl

# redraw the committed picture of the core, outside CI
layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/mixer_core.gds doc/layout.png

clean:
	rm -rf build
