# ===========================================================================
# Makefile - bundledelta build, main run and tests
# ===========================================================================
SHELL   := /bin/bash
CONFIG  := signoff/bundledelta.toml
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(CELLS:%=build/netlist/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout merged run test unit signoff pending clean

all: netlist layout merged

# ---------------------------------------------------------------------------
# Netlists from the schematics
# ---------------------------------------------------------------------------
netlist: $(NETLIST)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/netlist --tcl 'set undo_type memory' $<
	@test -s $@

# ---------------------------------------------------------------------------
# Drawn cells, Magic with the kit's device generators
# ---------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := build/layout/si_core.mag build/layout/gga.mag

layout: $(LAYOUT)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1
	@test -s $@

# ---------------------------------------------------------------------------
# Merged extraction of the drawn cells, simulated by every bench
# ---------------------------------------------------------------------------
MERGED := build/merged/si_core.spice build/merged/gga.spice

merged: $(MERGED)

build/merged/%.spice: build/layout/%.mag layout/extract.tcl scripts/merge_fingers.tcl
	@mkdir -p build/merged
	CELL=$* OUTDIR=build/merged magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/extract.tcl > build/merged/$*.log 2>&1
	@test -s build/merged/$*.flat.spice
	tclsh scripts/merge_fingers.tcl build/merged/$*.flat.spice $@

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------
# signoff sim exits non-zero while a row of mod_fr has no figure yet (the
# model's agreement), so the job judges the run by the figures it printed.
run: all
	-signoff sim $(CONFIG) mod_fr --corner tt --out build/run
	@log=build/run/spec/mod_fr/tt/post.log; \
	    grep -E '^(dens_|state_max_fs|power_mw|ready_cycles)' $$log || \
	    { echo "make run: mod_fr printed no figures, see $$log" >&2; exit 1; }

test: all unit signoff

unit:
	tclsh tests/all.tcl

# Every configuration, whole and side by side; OPEN (all failures pending)
# passes, FAIL and ERROR stop. The logs are printed once every run has ended.
signoff: all pending
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( start=$$(date +%s); signoff run $$config > build/logs/$$name.log 2>&1; \
	      echo $$? > build/logs/$$name.status; \
	      echo "== $$config took $$(( $$(date +%s) - start )) s" >> build/logs/$$name.log ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/logs/$$name.log; \
	    test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@grep -Ev '^[[:space:]]*(#|$$)' signoff/pending || true

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Records outside CI, results in doc/records.rst
# ---------------------------------------------------------------------------
.PHONY: record-finepair record-testpin record-cpu record-crossings

record-finepair: all
	@mkdir -p build/record
	signoff sim $(CONFIG) record_finepair --corner tt --out build/record/finepair | tee build/record/finepair.log

record-testpin: all
	@mkdir -p build/record
	signoff sim $(CONFIG) mod_fr --corner tt --at testpin=0 --out build/record/testpin | tee build/record/testpin.log
	signoff sim $(CONFIG) mod_fr --corner tt --out build/record/testpin1 | tee build/record/testpin1.log

record-cpu: all
	@mkdir -p build/record
	signoff sim $(CONFIG) mod_fr mod_lp --corner tt --out build/record/cpu | tee build/record/cpu.log

# Each block's shortest bench at the six corner crossings, two runs at a time
CROSSINGS       := ss_cold_hv ff_hot_lv ss_hot ff_cold ff_rc_high ss_rc_low
CROSSING_BENCHES := blocks loop clkgen bias_vbcg

record-crossings: all
	@mkdir -p build/record/crossings
	printf '%s\n' $(CROSSINGS) | xargs -P 2 -I{} sh -c \
	    'signoff sim records/crossings.toml $(CROSSING_BENCHES) --corner {} \
	        --out build/record/crossings/{} > build/record/crossings/{}.log 2>&1; \
	     echo "crossing {}: exit $$?"'
	tclsh scripts/crossings_table.tcl build/record/crossings $(CROSSINGS)
