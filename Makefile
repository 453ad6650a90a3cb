# fumarole-ladder build and checks

SIGNOFF ?= signoff
CONFIG := signoff/mixer.toml
VVP := build/range_ctrl.vvp
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/mixer_core.gds build/layout/lo_buffer.gds

.PHONY: all rtl chain model two-tone power wake-whole step-ac mismatch-sample lo-sweep test measure signoff release preroll crossings curves layout layout-png clean logic reset-test flow

all: rtl

# compile the range control for co-simulation
rtl: $(VVP)

$(VVP): rtl/range_ctrl.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# run the whole chain at the typical corner and print its figures
chain: rtl $(LAYOUTS)
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 0

# run the model bench at the typical corner: block simulations, the model and one chain transient
model: $(LAYOUTS)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0

# one transistor two-tone run at the typical corner, outside CI
two-tone: $(LAYOUTS)
	$(SIGNOFF) sim benches/datasheet.toml two_tone --corner tt --out build/two_tone

# supply power of each block at the typical corner, outside CI
power: $(LAYOUTS)
	$(SIGNOFF) sim benches/datasheet.toml power --corner tt --out build/power

# one whole wake-up run at each corner, outside CI, recorded in doc/power_down.md
wake-whole: $(LAYOUTS)
	$(SIGNOFF) sim benches/wake_whole.toml wake_whole --corner tt,ss_cold,ff_hot -j 3 --out build/wake_whole

# the range step over mismatch from the frozen quad's AC, outside CI, recorded in doc/signoff_cost.md
step-ac: $(LAYOUTS)
	$(SIGNOFF) sim benches/step_ac.toml step_ac --corner tt --samples 10 --out build/step_ac

# the step bench and the frozen quad's gain on one mismatch sample of the sign-off's draw, outside CI
SAMPLE ?= 81
CORNER ?= ss_cold
mismatch-sample: $(LAYOUTS)
	MISMATCH_SAMPLE=$(SAMPLE) $(SIGNOFF) sim benches/mismatch_sample.toml chain_sample ac_sample --corner $(CORNER) -j 2 --out build/mismatch_sample

# the chain at ss_cold with the LO 0 to 8 dB below 0 dBm, outside CI, recorded in doc/lo_sweep.md
lo-sweep: $(LAYOUTS)
	bash scripts/lo_sweep.sh

# measurement library tests
measure:
	bash tests/measure.sh
	bash tests/noise.sh

# range control bench around the model, then its reset test
logic:
	bash tests/logic/run.sh

# range control reset test alone
reset-test:
	bash tests/logic/run.sh reset

# range control through the stock OpenROAD flow on sky130hd
flow:
	bash flow/run.sh

# every check of the four configurations: the drawn core and the drawn LO buffer first, then the
# mixer with the crossing run beside it (its log is printed after the mixer's)
signoff: rtl layout
	@start=$$(date +%s); status=0; \
	$(SIGNOFF) run signoff/core.toml || status=1; \
	$(SIGNOFF) run signoff/lo_buffer.toml || status=1; \
	echo "signoff: core and LO buffer done after $$(( $$(date +%s) - start )) s"; \
	rm -f build/crossing_run.log build/crossing_run.rc; \
	( $(SIGNOFF) run signoff/crossing.toml >build/crossing_run.log 2>&1; echo $$? >build/crossing_run.rc ) & \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait; \
	cat build/crossing_run.log; \
	[ "$$(cat build/crossing_run.rc 2>/dev/null)" = 0 ] || { echo "signoff: the crossing run failed"; status=1; }; \
	echo "signoff: wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status

# the release bars on every configuration: the core and the LO buffer first, then the mixer with the crossing run beside it
release: rtl layout
	@status=0; \
	$(SIGNOFF) run signoff/core.toml --release || status=1; \
	$(SIGNOFF) run signoff/lo_buffer.toml --release || status=1; \
	rm -f build/crossing_release.log build/crossing_release.rc; \
	( $(SIGNOFF) run signoff/crossing.toml --release >build/crossing_release.log 2>&1; echo $$? >build/crossing_release.rc ) & \
	$(SIGNOFF) run $(CONFIG) --release || status=1; \
	wait; \
	cat build/crossing_release.log; \
	[ "$$(cat build/crossing_release.rc 2>/dev/null)" = 0 ] || { echo "release: the crossing run failed"; status=1; }; \
	exit $$status

# what CI runs
test: rtl measure signoff

# every block's shortest bench and the chain at the crossings, outside CI
crossings: rtl
	bash scripts/crossings.sh

# long pre-roll runs, recorded in doc/preroll.md
preroll: rtl $(LAYOUTS)
	bash scripts/preroll.sh

# datasheet curves at tt on the extracted core, outside CI; CURVES_MODEL names an optional CSV of model points
curves: $(LAYOUTS) build/venv/bin/python
	CURVES_MODEL="$(CURVES_MODEL)" bash scripts/curves/run.sh

# plotting environment for the curves
build/venv/bin/python:
	python3 -m venv build/venv && build/venv/bin/pip install matplotlib || { rm -rf build/venv; exit 1; }

# draw every drawn cell, always anew; the sign-off's layout fault patches a script and runs this
layout:
	$(MAGIC) layout/mixer_core.tcl
	$(MAGIC) layout/lo_buffer.tcl

# draw a cell only where its GDS is missing or older than its script
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	$(MAGIC) $<

# redraw the committed pictures of the drawn cells, outside CI
layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/mixer_core.gds doc/layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/lo_buffer.gds doc/lo_buffer_layout.png

clean:
	rm -rf build
