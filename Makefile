# Ortal receive front end
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp
export PYTHON_EXE ?= /opt/eda/bin/python3

CELLS := ortal_trsw ortal_lna ortal_mixer ortal_lobuf ortal_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
RTL := rtl/ortal_sequencer.sv rtl/ortal_sequencer_cosim.sv
COSIM := build/rtl/ortal_sequencer_cosim.so
MODEL := build/model/ortal_rx.osdi
CONFIGS := $(wildcard signoff/*.toml)
DRAWN := ortal_trsw ortal_lna
LAYOUTS := $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.extracted.spice)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist cosim model layout receive test tests signoff
all: netlist cosim model layout receive

netlist: $(NETLISTS)

cosim: $(COSIM)

model: $(MODEL)

layout: $(LAYOUTS)

# NETLISTS
# xschem exits 0 on a missing symbol, so an empty subcircuit is refused here
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -qi 'missing\|error' $@ || { echo "xschem netlist $@ has errors"; rm -f $@; exit 1; }

# LAYOUT AND OWN EXTRACTION
# Magic exits 0 after a Tcl error, so the scripts exit 1 themselves and the
# outputs are checked here too.
build/layout/%.gds: layout/%.tcl layout/extblock.tcl
	@mkdir -p build/layout && rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl < /dev/null > $*.layout.log 2>&1 || { cat $*.layout.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.layout.log; echo "no GDS written for $*"; exit 1; }

build/layout/%.extracted.spice: build/layout/%.gds build/xschem/%.spice layout/extract.tcl
	@rm -f $@
	cd build/layout && $(MAGIC) ../../layout/extract.tcl $* < /dev/null > $*.extract.log 2>&1 || { cat $*.extract.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { cat build/layout/$*.extract.log; echo "no extracted subcircuit $*"; exit 1; }

# SEQUENCER LIBRARY FOR D_COSIM
# vlnggen names its library after the first argument ending in .v, and with
# SystemVerilog sources alone it writes a hidden file named .so.
$(COSIM): $(RTL)
	@rm -rf build/rtl/cosim && mkdir -p build/rtl/cosim
	cd build/rtl/cosim && ngspice -b vlnggen -- --top-module ortal_sequencer_cosim -Wall \
	  $(abspath $(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f build/rtl/cosim/.so || { cat build/rtl/cosim/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv build/rtl/cosim/.so $@

# VERILOG-A MODEL
# OpenVAF tunes for the host CPU by default, so the target is made generic.
$(MODEL): model/ortal_rx.va
	@mkdir -p build/model && rm -f $@
	openvaf --target_cpu generic model/ortal_rx.va -o $@

# MAIN JOB
receive: netlist cosim
	signoff sim signoff/ortal.toml receive --corner tt

# CROSSINGS
# Each block's shortest bench once at tt and the four crossings of the
# configuration, outside CI. signoff sim runs the corners of one bench in
# parallel, so the benches go one after another.
CROSSING_BENCHES := match noise startup wakeup receive
.PHONY: crossings
crossings: netlist cosim
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/ortal_crossings.toml $$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	  grep -v '^Not a sign-off' build/crossings/$$bench.log; \
	done; exit $$status

# RECEIVE ON RC EXTRACTION
# The switch and LNA finger by finger with wire resistance make a receive run
# cost more than 90 CPU minutes, so it runs outside CI, at tt and ss_cold side
# by side in folders of their own, and the README records its gain beside
# the merged extraction's.
.PHONY: receive-rc
receive-rc: netlist cosim layout
	@mkdir -p build/receive-rc
	signoff sim signoff/ortal_rc.toml receive --corner tt --out build/receive-rc/tt > build/receive-rc/tt.log 2>&1 & \
	signoff sim signoff/ortal_rc.toml receive --corner ss_cold --out build/receive-rc/ss_cold > build/receive-rc/ss_cold.log 2>&1; \
	status=$$?; wait $$! || status=1; \
	grep -h '^receive' build/receive-rc/tt.log build/receive-rc/ss_cold.log; exit $$status

# ANTENNA RULES
# signoff's DRC leaves the kit's antenna rules out, so they run here once on
# each drawn cell, outside CI, with the kit's own KLayout runner.
ANTENNA_RUNNER := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
.PHONY: antenna
antenna: layout
	@status=0; for cell in $(DRAWN); do \
	  rm -rf build/antenna/$$cell && mkdir -p build/antenna/$$cell; \
	  $(PYTHON_EXE) $(ANTENNA_RUNNER) --path=build/layout/$$cell.gds --topcell=$$cell --antenna_only \
	    --run_dir=build/antenna/$$cell > build/antenna/$$cell.log 2>&1 || status=1; \
	  grep -q 'No DRC violations' build/antenna/$$cell.log && echo "$$cell: antenna rules clean" \
	    || { echo "$$cell: antenna rules failed, see build/antenna/$$cell.log"; status=1; }; \
	done; exit $$status

# TONE OFF AT SS_COLD
# The pair of receive runs costs about 8 CPU minutes, so CI runs it at tt only.
.PHONY: tone-off-cold
tone-off-cold: netlist cosim
	TONE_OFF_CORNERS=ss_cold tclsh tests/run.tcl test_receive_silent.tcl

# DATASHEET FIGURES
# The chain's noise figure with the LO static at tt and the switch's
# compression at every corner, read by no row, so signoff run leaves them out.
.PHONY: datasheet-figures
datasheet-figures: netlist layout
	signoff sim signoff/ortal.toml chain_noise --corner tt
	signoff sim signoff/ortal_trsw.toml switch_compression

# MODEL FIGURES UNDER THE MIXER FAULT
# The planted mixer fault is caught by a short headroom row in CI. This runs
# the model bench at tt on a patched copy and on the project itself, about
# 16 CPU minutes each, so the figures that it moves can be recorded.
FAULT_COPY := build/fault-model/copy
.PHONY: fault-model
fault-model: netlist cosim model layout
	@rm -rf build/fault-model && mkdir -p $(FAULT_COPY)
	git ls-files --cached --others --exclude-standard | tar -cf - -T - | tar -xf - -C $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 < tests/faults/mixer_bleeder_width.patch
	$(MAKE) -C $(FAULT_COPY) netlist cosim model layout
	cd $(FAULT_COPY) && signoff sim signoff/ortal.toml model --corner tt > ../faulty.log 2>&1 & \
	signoff sim signoff/ortal.toml model --corner tt > build/fault-model/clean.log 2>&1; \
	status=$$?; wait $$! || status=1; \
	grep -h '^model' build/fault-model/clean.log build/fault-model/faulty.log; exit $$status

# DATASHEET PLOTS
# The gain curve needs the model bench's fits at tt, about 10 CPU minutes, so
# that bench is run first (signoff sim signoff/ortal.toml model --corner tt).
# gnuplot comes from Debian's gnuplot-nox.
# Its run folder also holds signoff's header and netlists for tt, which the
# plot decks use.
MODEL_RUN := build/signoff/ortal.sim.model/spec/model/tt
.PHONY: plots
plots: netlist cosim model layout
	tclsh doc/plots/plots.tcl $(CURDIR) build/plots $(MODEL_RUN)

# TESTS AND SIGN-OFF
test: tests signoff

tests: netlist cosim model layout
	tclsh tests/run.tcl

signoff: netlist cosim model layout
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status
