# Ortal receive front end
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS := ortal_trsw ortal_lna ortal_mixer ortal_lobuf ortal_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
RTL := rtl/ortal_sequencer.sv rtl/ortal_sequencer_cosim.sv
COSIM := build/rtl/ortal_sequencer_cosim.so
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist cosim receive test tests signoff
all: netlist cosim receive

netlist: $(NETLISTS)

cosim: $(COSIM)

# NETLISTS
# xschem exits 0 on a missing symbol, so an empty subcircuit is refused here
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -qi 'missing\|error' $@ || { echo "xschem netlist $@ has errors"; rm -f $@; exit 1; }

# SCHEMATICS
.PHONY: schematics
schematics:
	for cell in $(CELLS); do tclsh xschem/$$cell.tcl || exit 1; done

# SEQUENCER LIBRARY FOR D_COSIM
# vlnggen names its library after the first argument ending in .v, and with
# SystemVerilog sources alone it writes a hidden file named .so.
$(COSIM): $(RTL)
	@rm -rf build/rtl/cosim && mkdir -p build/rtl/cosim
	cd build/rtl/cosim && ngspice -b vlnggen -- --top-module ortal_sequencer_cosim -Wall \
	  $(abspath $(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f build/rtl/cosim/.so || { cat build/rtl/cosim/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv build/rtl/cosim/.so $@

# MAIN JOB
receive: netlist cosim
	signoff sim signoff/ortal.toml receive --corner tt

# TESTS AND SIGN-OFF
test: tests signoff

tests: netlist cosim
	tclsh tests/run.tcl

signoff: netlist cosim
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status
