CELLS := oliro_cell oliro_ring oliro_tune oliro_ldo oliro_bias oliro_d2s oliro_kick
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RANGE ?= 1
VTUNE ?= 0.85
CORNER ?= tt
SWEEP := 0.4,0.55,0.7,0.85,1.0,1.15,1.3

.PHONY: netlists schematics ring tune push ripple test check

netlists: $(NETLISTS)

schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch xschem/%.sym: xschem/src/%.tcl tools/schgen.tcl
	tclsh tools/schgen.tcl $< xschem

build/netlist/oliro_ring.spice: xschem/oliro_cell.sch xschem/oliro_cell.sym

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $* line"; exit 1; }

# whole circuit at one point
ring: netlists
	signoff sim signoff/oliro.toml osc --corner $(CORNER) --at range=$(RANGE) --at vtune=$(VTUNE)

tune: netlists
	signoff sim signoff/oliro.toml osc --corner $(CORNER) --at range=$(RANGE) --at vtune=$(SWEEP)

push: netlists
	signoff sim signoff/oliro.toml push --corner $(CORNER) --at range=$(RANGE) --at vtune=$(VTUNE)

ripple: netlists
	signoff sim signoff/oliro.toml ripple --corner $(CORNER) --at range=$(RANGE) --at vtune=$(VTUNE)

test:
	tclsh tests/run.tcl

check: netlists
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status
