# Bootick: builds the logic for d_cosim, runs the unit tests and signoff.

SHELL := /bin/bash
CONFIG := signoff/bootick.toml
RTL := rtl/control.sv rtl/lsb_ring.sv rtl/msb_chain.sv rtl/encoder.sv rtl/bootick_logic.sv rtl/bootick_cosim.sv
COSIM := build/logic/bootick_cosim.so

.PHONY: all logic unit stimuli signoff test sim clean

all: logic

logic: $(COSIM)

# vlnggen names its library after the first .v file, and these are .sv, so
# it writes a bare ".so" that is renamed here
$(COSIM): $(RTL)
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice vlnggen -- --timing --top-module bootick_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
	  || { tail -n 30 vlnggen.log; exit 1; }
	test -f build/logic/.so || { tail -n 30 build/logic/vlnggen.log; exit 1; }
	mv build/logic/.so $(COSIM)

unit:
	tclsh tests/all.tcl

stimuli:
	tclsh scripts/stimuli.tcl

signoff: logic
	signoff run $(CONFIG)

# the unit tests run last so that their count line closes the output
test: logic
	@status=0; \
	signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	tclsh tests/all.tcl || status=1; \
	exit $$status

sim: logic
	signoff sim $(CONFIG) sine --corner tt
	tclsh scripts/plot_sine.tcl build/signoff/bootick.sim.sine/spec/sine/tt doc/sine_tt.png

clean:
	rm -rf build
