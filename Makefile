SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/sampling_clock.toml
CONFIGS := signoff/sampling_clock.toml signoff/ilfd.toml

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists layout deps test loop logic flow signoff check plots swaps power crossings clean

all: netlists

# SET-UP
deps:
	@command -v ngspice >/dev/null && command -v xschem >/dev/null && command -v magic >/dev/null \
	  && command -v signoff >/dev/null || { echo "ngspice, xschem, magic and signoff must be on PATH"; exit 1; }
	@command -v openroad >/dev/null && command -v yosys >/dev/null && command -v klayout >/dev/null \
	  && test -f "$${FLOW_HOME:-/opt/orfs/flow}/Makefile" \
	  || { echo "the logic's flow needs openroad, yosys and klayout on PATH and OpenROAD-flow-scripts in FLOW_HOME"; exit 1; }
	$(PYTHON) -m pip install -q -r requirements.txt

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1 \
	  || { cat $(@D)/$*.log; echo "xschem failed on $< (an unconnected pin exits 10)"; rm -f $@; exit 1; }
	@test -s $@ || { echo "no netlist for $*"; exit 1; }
	@! grep -nE '^[^*].* net[0-9]+( |$$)' $@ || { echo "$@: unlabelled net"; exit 1; }

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ilfd.mag

build/layout/ilfd.mag: layout/ilfd.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/magic.log 2>&1 < /dev/null \
	  || { cat $(@D)/magic.log; echo "magic failed on $<"; exit 1; }
	@test -s $@ || { cat $(@D)/magic.log; echo "no layout for ilfd"; exit 1; }

# TESTS AND SIGN-OFF
test: deps
	$(PYTHON) -m pytest -q tests

# The loop bench at tt, run directly so that its progress shows: signoff sim prints a bench's output only at the end
loop: deps netlists layout
	signoff extract signoff/ilfd.toml ilfd
	$(PYTHON) -m sampling_clock.loop --transistors all --ilfd build/extracted/ilfd.spice --corner tt --out build/loop

signoff: deps netlists layout
	@mkdir -p build
	@TIMEFORMAT='%R %U %S'; failed=0; wall_sum=0; cpu_sum=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); log=build/signoff.$$name.log; \
	  { time { signoff run $(SIGNOFF_FLAGS) $$config 2>&1 | tee $$log; status=$${PIPESTATUS[0]}; } ; } 2> build/signoff.$$name.time; \
	  read wall user system < build/signoff.$$name.time; \
	  cpu=$$(awk -v u=$$user -v s=$$system 'BEGIN { print u + s }'); \
	  wall_sum=$$(awk -v a=$$wall_sum -v b=$$wall 'BEGIN { print a + b }'); \
	  cpu_sum=$$(awk -v a=$$cpu_sum -v b=$$cpu 'BEGIN { print a + b }'); \
	  awk -v c=$$config -v w=$$wall -v u=$$cpu 'BEGIN { printf "signoff run %s took %.1f min, %.1f CPU-minutes\n", c, w / 60, u / 60 }'; \
	  [ $$status -eq 0 ] || { echo "signoff run $$config exited $$status"; failed=1; }; \
	  tail -n 1 $$log | grep -qE '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "signoff run $$config did not end SIGNOFF PASS or OPEN"; failed=1; }; \
	done; \
	awk -v w=$$wall_sum -v u=$$cpu_sum 'BEGIN { printf "sign-off runs together took %.1f min, %.1f CPU-minutes\n", w / 60, u / 60 }'; \
	echo "--- signoff/pending"; grep -v '^#' signoff/pending | grep -v '^\s*$$'; \
	exit $$failed

check: test signoff

logic: deps
	$(PYTHON) -m sampling_clock.logic

flow: deps
	$(PYTHON) flow/run.py

# DESIGN RUNS OUTSIDE SIGN-OFF
swaps: deps netlists
	$(PYTHON) -m sampling_clock.swaps

# Supply power of each block in the locked loop at tt, with the extracted ILFD
power: deps netlists layout
	signoff extract signoff/ilfd.toml ilfd
	$(PYTHON) -m sampling_clock.power --corner tt --out build/power/tt

plots: deps
	$(PYTHON) doc/plots/make_plots.py

# Each block's shortest bench and the model at the crossings, three ngspice runs at a time. The second pass refits
# the model with a longer VCO start run where the fit's own run ends too soon and adds the supply and held runs; the
# third gives the figures of that refit, holds it with the deck's ILFD lock range and reruns the supply runs where
# they had not settled. The results go to
# build/crossings/results*.txt and the tables of doc/crossings.rst; a failed run or a missed limit fails the target.
CROSSINGS := $(PYTHON) -m sampling_clock.crossings

crossings: deps netlists layout
	signoff extract $(CONFIG) ilfd
	status=0; \
	$(CROSSINGS) run || status=1; \
	$(CROSSINGS) run --benches model_long_start hold supply --long-start ss_cold ff_rc_high \
	  --results results_extra.txt || status=1; \
	$(CROSSINGS) run --benches none --figures ss_cold --deck-lock ss_hold --long-settle ss_cold \
	  --results results_refit.txt || status=1; \
	$(CROSSINGS) table doc/crossings.rst $(addprefix build/crossings/,results.txt results_extra.txt results_refit.txt) \
	  || status=1; \
	exit $$status

clean:
	rm -rf build
