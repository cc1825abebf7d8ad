# Beawick receiver: netlists, logic builds, benches and sign-off

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := rx_bias rx_rectifier rx_level_shifter rx_amp_stage1 rx_amp_stage rx_envelope
CONFIG := signoff/beawick.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

# Only the leaf schematics drawn so far; signoff/pending lists the rest
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard $(CELLS:%=xschem/%.sch)))
VVP := $(patsubst rtl/%.sv,build/rtl/%.vvp,$(wildcard rtl/*.sv))

.PHONY: all netlists logic packet test signoff clean

all: netlists logic

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and one undo buffer in memory per run
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }
	@! grep -Eqw 'net[0-9]+' $@ || { echo "$*: a pin sits on a net of its own (net<N>)"; rm -f $@; exit 1; }

logic: $(VVP)

build/rtl/%.vvp: rtl/%.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# every variant of the packet rows at one corner, then the bits of the plain run
packet: all
	signoff sim $(CONFIG) packet --corner $(CORNER) --out build/packet
	@cat build/packet/spec/packet/$(CORNER)/post.log

test: all
	tclsh tests/all.tcl
	@echo '--- signoff/pending'
	@cat signoff/pending
	set -e; for config in $(CONFIGS); do signoff run $$config; done

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
