# Beawick receiver: netlists, logic builds, benches and sign-off

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := rx_bias rx_rectifier rx_level_shifter rx_amp_stage1 rx_amp_stage rx_envelope
CONFIG := signoff/beawick.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

# Only the leaf schematics drawn so far; signoff/pending lists the rest
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard $(CELLS:%=xschem/%.sch)))
VVP := $(patsubst rtl/%.sv,build/rtl/%.vvp,$(wildcard rtl/*.sv))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(patsubst %,build/layout/%.gds,rx_envelope rx_amp_stage rx_amp_stage1)

.PHONY: all netlists logic synth layout picture packet crossings sequencer-flow curves sweeps plots window test signoff clean

all: netlists logic layout

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and one undo buffer in memory per run
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }
	@! grep -Eqw 'net[0-9]+' $@ || { echo "$*: a pin sits on a net of its own (net<N>)"; rm -f $@; exit 1; }

logic: $(VVP)

layout: $(LAYOUT)

# Magic returns 0 after a Tcl error in the script, so every GDS is checked afterwards.
# Its input is /dev/null so that it leaves instead of waiting at its prompt.
$(LAYOUT) &: layout/core.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@for gds in $(LAYOUT); do test -s $$gds || { echo "Magic wrote no $$gds (see build/layout/magic.log)"; exit 1; }; done

# picture of the drawn cells, outside CI
picture: doc/layout.png

doc/layout.png: doc/plot_layout.py $(LAYOUT)
	$(PYTHON_EXE) doc/plot_layout.py $(LAYOUT) $@

build/rtl/%.vvp: rtl/%.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# the sequencer through OpenROAD-flow-scripts, into build/flow
sequencer-flow:
	tclsh flow/sequencer.tcl

# plain yosys mapping onto the kit's cells, to see which cell holds each register;
# the place and route flow makes its own netlist
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
synth: build/synth/rx_sequencer.v

build/synth/rx_sequencer.v: rtl/rx_sequencer.sv
	@mkdir -p $(@D)
	yosys -q -l build/synth/yosys.log -p 'read_slang $<; synth -top rx_sequencer -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; stat -liberty $(LIBERTY); write_verilog -noattr $@'

# every variant of the packet rows at one corner, then the bits of the plain run
packet: all
	signoff sim $(CONFIG) packet --corner $(CORNER) --out build/packet
	@cat build/packet/spec/packet/$(CORNER)/post.log

# each block's shortest bench once at the crossings of the supply, temperature and
# process ranges, outside CI; doc/crossings.md records the table
CROSSING_CORNERS := ss_1v62_cold,ff_1v62_hot,ss_low_rc,ff_high_rc,sf_cold,sf_hot,fs_cold,fs_hot
CROSSING_BENCHES := bias wake_trip wake precharge wavelet envelope_pulse clock_gate
crossings: all
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings
	@cat build/crossings/spec/table.md

# datasheet curves, outside CI; doc/curves/ records each table with its commit. A sweep point
# that misses a row still belongs on the curve, so signoff's verdict is ignored here and the
# collector fails instead on any run that printed no figure.
CURVES := build/curves
CURVE_CORNERS := tt,ss_cold,ff_hot
JOBS ?= 8
curves: all
	-signoff sim curves/curves.toml standby --corner $(CURVE_CORNERS) --at temp=0,25,50,70 --samples 0 -j $(JOBS) --out $(CURVES)/standby
	tclsh doc/collect_runs.tcl $(CURVES)/standby/spec/standby i_standby_na i_core_na i_bias_na i_rectifier_na i_shifter_na > doc/curves/standby.csv
	-signoff sim curves/curves.toml standby --corner ff_hot --at vdd=1.8 --at temp=0,25,50,70 --samples 0 -j $(JOBS) --out $(CURVES)/standby_1v8
	tclsh doc/collect_runs.tcl $(CURVES)/standby_1v8/spec/standby i_standby_na i_core_na i_bias_na i_rectifier_na i_shifter_na > doc/curves/standby_ff_1v8.csv
	-signoff sim curves/curves.toml wake --corner $(CURVE_CORNERS) --at amplitude=0.15,0.2,0.25,0.3,0.4,0.5 --samples 0 -j $(JOBS) --out $(CURVES)/wake
	tclsh doc/collect_runs.tcl $(CURVES)/wake/spec/wake wake_time_us hold_rise_mv trip_mv > doc/curves/wake_time.csv
	-signoff sim curves/curves.toml frame --corner $(CURVE_CORNERS) --at adata=0.03,0.04,0.05,0.06,0.08,0.1 --samples 0 -j $(JOBS) --out $(CURVES)/frame
	tclsh doc/collect_runs.tcl $(CURVES)/frame/spec/frame bit_errors first_bit_ns wake_us > doc/curves/bit_errors.csv

# model sweeps on parameters from block runs at each corner, outside CI; doc/sweeps/ records
# each table with its commit. A corner whose block runs fail still gets its rows, marked failed,
# so signoff's verdict is ignored here and the collector fails instead.
SWEEPS := build/sweeps
SWEEP_JOBS ?= 2
sweeps: all
	-signoff sim model/sweeps.toml sweeps --corner $(CURVE_CORNERS) --samples 0 -j $(SWEEP_JOBS) --out $(SWEEPS)
	python3 model/collect_sweeps.py $(SWEEPS)/spec/sweeps $(CURVE_CORNERS) doc/sweeps

# the wake window of the last sign-off run, 20 samples a corner
SIGNOFF_OUT ?= build/signoff/beawick
WINDOW_RUN ?= the sign-off run in $(SIGNOFF_OUT)
window:
	tclsh doc/collect_runs.tcl --samples $(SIGNOFF_OUT)/spec/false_wake hold_final_mv trip_mv hold_rest_mv margin_100_mv trip_over_rest_mv > doc/curves/window_100.csv
	tclsh doc/collect_runs.tcl --samples $(SIGNOFF_OUT)/spec/wake hold_rise_mv trip_mv hold_rest_mv margin_250_mv > doc/curves/window_250.csv
	tclsh doc/window_table.tcl doc/curves/window_100.csv doc/curves/window_250.csv "$(WINDOW_RUN)" README.md doc/wake_path.md

plots:
	python3 doc/plot_curves.py doc/curves doc

test: all
	tclsh tests/all.tcl
	@echo '--- signoff/pending'
	@cat signoff/pending
	set -e; for config in $(CONFIGS); do signoff run $$config; done

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
