# Bootick: builds the logic for d_cosim and the drawn core, runs the unit
# tests and signoff.

SHELL := /bin/bash
CONFIGS := signoff/bootick.toml signoff/core.toml
RTL := rtl/control.sv rtl/lsb_ring.sv rtl/msb_chain.sv rtl/encoder.sv rtl/bootick_logic.sv rtl/bootick_cosim.sv
COSIM := build/logic/bootick_cosim.so
LAYOUT := build/layout/comparator_core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all logic layout layout-plot unit stimuli signoff test sim crossings records plots plot-tools clean

all: logic layout

logic: $(COSIM)

# vlnggen names its library after the first .v file, and these are .sv, so
# it writes a bare ".so" that is renamed here
$(COSIM): $(RTL)
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice vlnggen -- --top-module bootick_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
	  || { tail -n 30 vlnggen.log; exit 1; }
	test -f build/logic/.so || { tail -n 30 build/logic/vlnggen.log; exit 1; }
	mv build/logic/.so $(COSIM)

layout: $(LAYOUT)

# magic exits 0 after a script error, so the GDS itself is the proof of a build
$(LAYOUT): layout/comparator_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -n 30 build/layout/magic.log; exit 1; }
	test -f $(LAYOUT) || { tail -n 30 build/layout/magic.log; exit 1; }

# the layout picture in the datasheet, drawn by KLayout from the built GDS
layout-plot: $(LAYOUT)
	$(PYTHON_EXE) -c 'import os, sys, klayout.lay as lay; v = lay.LayoutView(); v.set_config("text-visible", "false"); \
	  v.load_layout(sys.argv[1], True); v.load_layer_props(os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.lyp"); \
	  v.max_hier(); v.zoom_fit(); v.save_image(sys.argv[2], 1200, 300)' $(LAYOUT) doc/comparator_core.png

unit:
	tclsh tests/all.tcl

stimuli:
	tclsh scripts/stimuli.tcl

signoff: logic layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# both configurations run whole even when one fails; the short core
# configuration runs beside the long one, and its output is printed after it;
# the unit tests run last so that their count line closes the output
test: logic layout
	@status=0; mkdir -p build; \
	signoff run signoff/core.toml > build/core.signoff.log 2>&1 & core=$$!; \
	signoff run signoff/bootick.toml || status=1; \
	wait $$core || status=1; \
	echo "signoff run signoff/core.toml:"; cat build/core.signoff.log; \
	echo "signoff/pending:"; cat signoff/pending; \
	tclsh tests/all.tcl || status=1; \
	exit $$status

plot-tools:
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }

crossings: logic
	tclsh scripts/crossings.tcl doc/crossings.rst

sim: logic layout plot-tools
	signoff sim signoff/bootick.toml sine --corner tt
	tclsh scripts/plot_sine.tcl build/signoff/bootick.sim.sine/spec/sine/tt doc/sine_tt.png

# the model's long records at three corners, each with its own block runs,
# two corners at a time; the document and the spectrum plot are written even
# when a record fails, and the target then fails
records: layout plot-tools
	tclsh scripts/records.tcl

# the datasheet's sine and linearity plots, from the runs of the last make test
plots: plot-tools
	tclsh scripts/plot_sine.tcl build/signoff/bootick/spec/sine/tt doc/sine_tt.png
	tclsh scripts/plot_linearity.tcl build/signoff/bootick/spec/dac/tt doc/linearity_tt.png

clean:
	rm -rf build
