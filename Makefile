PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/sampling_clock.toml

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists deps test loop signoff check plots clean

all: netlists

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1 \
	  || { cat $(@D)/$*.log; echo "xschem failed on $< (an unconnected pin exits 10)"; rm -f $@; exit 1; }
	@test -s $@ || { echo "no netlist for $*"; exit 1; }
	@! grep -nE '^[^*].* net[0-9]+( |$$)' $@ || { echo "$@: unlabelled net"; exit 1; }

clean:
	rm -rf build
