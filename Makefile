# fumarole-ladder build and checks

SIGNOFF ?= signoff
CONFIG := signoff/mixer.toml
VVP := build/range_ctrl.vvp

.PHONY: all rtl chain test measure signoff preroll clean

all: rtl

# compile the range control for co-simulation
rtl: $(VVP)

$(VVP): rtl/range_ctrl.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# run the whole chain at the typical corner and print its figures
chain: rtl
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

# measurement library tests
measure:
	bash tests/measure.sh

# every check of the configuration
signoff: rtl
	@start=$$(date +%s); status=0; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "signoff: wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status

# what CI runs
test: rtl measure signoff

# long pre-roll runs, recorded in doc/preroll.md
preroll: rtl
	bash scripts/preroll.sh

clean:
	rm -rf build
