CELLS := oliro_cell oliro_ring oliro_tune oliro_ldo oliro_bias oliro_d2s oliro_kick
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
LAYOUT := build/layout/oliro_ring.gds

RANGE ?= 1
VTUNE ?= 0.85
CORNER ?= tt
SWEEP := 0.4,0.55,0.7,0.85,1.0,1.15,1.3

.PHONY: netlists ring tune push ripple layout crossings model ripple-sweep test check

netlists: $(NETLISTS)

build/netlist/oliro_ring.spice: xschem/oliro_cell.sch xschem/oliro_cell.sym

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $* line"; exit 1; }

# whole circuit at one point; signoff sim also judges every row of the bench
# at this point, so the target looks for the bench's own figure instead of
# its exit status
ring tune push ripple: netlists $(LAYOUT)
	@mkdir -p build
	signoff sim signoff/oliro.toml $(BENCH_$@) --corner $(CORNER) --samples 0 --at range=$(RANGE) --at vtune=$(VTUNE_$@) | tee build/$@.log
	@grep -q '$(FIGURE_$@)=' build/$@.log || { echo "$@: no $(FIGURE_$@) in the run"; exit 1; }

BENCH_ring := osc
BENCH_tune := osc
BENCH_push := push
BENCH_ripple := ripple
VTUNE_ring := $(VTUNE)
VTUNE_tune := $(SWEEP)
VTUNE_push := $(VTUNE)
VTUNE_ripple := $(VTUNE)
FIGURE_ring := freq_mhz
FIGURE_tune := freq_mhz
FIGURE_push := df_pct
FIGURE_ripple := dev_pct

# model bench at one corner: the staircases, the fit and the model runs;
# the fitted card and the compiled model stay in build/model/CORNER
model: netlists $(LAYOUT)
	@mkdir -p build
	signoff sim signoff/oliro.toml model --corner $(CORNER) --samples 0 --out build/model/$(CORNER) | tee build/model.log
	@grep -q 'err_pct=' build/model.log || { echo "model: no err_pct in the run"; exit 1; }

# the model under 30 mVpp ripple from 10 kHz to 10 MHz at every corner,
# beside the ripple bench at 1 MHz; writes doc/ripple_sweep.rst and .png
ripple-sweep: netlists $(LAYOUT)
	tclsh tools/ripple_sweep.tcl -j $(JOBS)

# drawn ring core, then its drc, lvs and extraction, and make ring on it
layout: $(LAYOUT) netlists
	signoff run signoff/oliro_core.toml --only drc,lvs
	signoff extract signoff/oliro_core.toml oliro_ring
	$(MAKE) --no-print-directory ring VTUNE=1.3

$(LAYOUT): layout/ring_core.tcl
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null >build/layout.log 2>&1 || { tail build/layout.log; exit 1; }
	@test -s $@ || { tail build/layout.log; echo "$@: not written"; exit 1; }

# each block's shortest bench at the crossings of the specification's
# ranges, run once outside the check; writes doc/crossings.rst
crossings: $(LAYOUT) netlists
	tclsh tools/crossings.tcl -j $(JOBS)

JOBS ?= 4

test: netlists
	tclsh tests/run.tcl

# the configurations run side by side, because each one adds its longest
# run and its own drc, lvs and extraction to the wall time; the first one
# prints as it goes, the others' logs follow it
check: netlists $(LAYOUT)
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	set -- $(CONFIGS); first=$$1; shift; pids=""; \
	for config in "$$@"; do \
	    log=build/check_$$(basename $$config .toml).log; \
	    signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $$first || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in "$$@"; do cat build/check_$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status
