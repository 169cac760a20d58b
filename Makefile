# ---------------------------------------------------------------------------
# Makefile  Build, test and sign-off of Betra and ramp
# ---------------------------------------------------------------------------

MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS     := inv_a1 inv_l05 inv_min tgate_w1 tgate_w20 tgate_w40 tgate_min nmos_w1 pmos_w2 \
             pair_abba pair_abab_p inv_guarded caparray_ca30cb20 caparray_a1b4c4 \
             gate_nand3 gate_nand2 gate_nor2 gate_drv gate_dly
RAMP_CELLS := ramp_phase ramp_boot ramp_core
GUARDED   := inv_guarded ramp_core
CAPARRAYS := caparray_ca30cb20 caparray_a1b4c4
MIMCELLS  := ramp_boot ramp_core
LAYOUT_CHECKS := $(GUARDED:%=guard:%) $(CAPARRAYS:%=dummies:%) $(RAMP_CELLS:%=wells:%) \
                 $(MIMCELLS:%=mim:%)
LIBRARY   := $(wildcard betra/*.tcl)
CONFIG    ?= ramp
CORNER    ?= tt
SWEEP     := $(shell tclsh tools/sweep.tcl names)
BENCHES_betra := inv tgate switch pair
# The noise deck is not written yet.
BENCHES_ramp  := amp wake off amp40

ifeq ($(CORNER),all)
CORNER_FLAG :=
else
CORNER_FLAG := --corner $(CORNER)
endif

export PDK := ihp-sg13g2

.PHONY: all layouts signoff sweep drc lvs pex spec check-layout test lock clean

# ---------------------------------------------------------------------------
# Main job
# ---------------------------------------------------------------------------

all: layouts signoff sweep

layouts: $(CELLS:%=build/gds/%.gds) $(RAMP_CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/%.tcl cells/%.spice $(LIBRARY)
	@mkdir -p build/gds build/log
	rm -rf build/mag/$*
	CELL=$* $(MAGIC) betra/build.tcl > build/log/$*.log 2>&1 || { cat build/log/$*.log; exit 1; }

# Cells of ramp, drawn by their scripts under design/ramp
build/gds/ramp_%.gds: design/ramp/ramp_%.tcl design/ramp/ramp.spice $(LIBRARY)
	@mkdir -p build/gds build/log
	rm -rf build/mag/ramp_$*
	CELL=ramp_$* CELL_SCRIPT=$< $(MAGIC) betra/build.tcl > build/log/ramp_$*.log 2>&1 \
	    || { cat build/log/ramp_$*.log; exit 1; }

# ramp_core places three instances of ramp_boot, drawn by its own script
build/gds/ramp_core.gds: design/ramp/ramp_boot.tcl

signoff: layouts
	signoff run signoff/betra.toml
	signoff run signoff/ramp.toml

# ---------------------------------------------------------------------------
# Size sweep
# ---------------------------------------------------------------------------

sweep: $(SWEEP:%=build/sweep/%.gds)
	signoff run signoff/sweep.toml --only drc,lvs,pex

build/sweep/%.gds: signoff/sweep.toml tools/sweep.tcl $(LIBRARY)
	@mkdir -p build/sweep build/log
	tclsh tools/sweep.tcl source $*
	rm -rf build/mag/$*
	CELL=$* CELL_SCRIPT=build/sweep/$*.tcl GDS_DIR=build/sweep $(MAGIC) betra/build.tcl \
	    > build/log/$*.log 2>&1 || { cat build/log/$*.log; exit 1; }

# ---------------------------------------------------------------------------
# Single checks
# ---------------------------------------------------------------------------

drc lvs: layouts
	signoff run signoff/$(CONFIG).toml --only $@

pex: layouts
ifeq ($(CONFIG),ramp)
	signoff extract signoff/ramp.toml ramp
else
	signoff extract signoff/$(CONFIG).toml
endif

spec: layouts
	@for bench in $(BENCHES_$(CONFIG)); do \
	    signoff sim signoff/$(CONFIG).toml $$bench $(CORNER_FLAG) || exit 1; \
	done

# Guard rings, capacitor dummy rings, well spacing and MIM.i of the built
# cells, by tools/check_layout.tcl
check-layout: layouts
	@mkdir -p build/log
	@status=0; for item in $(LAYOUT_CHECKS); do \
	    check=$${item%%:*}; cell=$${item#*:}; \
	    CHECK=$$check LAYOUT=build/gds/$$cell.gds CELL=$$cell $(MAGIC) tools/check_layout.tcl \
	        > build/log/$${check}_$$cell.log 2>&1 || status=1; \
	    grep -E '^(PASS|FAIL) ' build/log/$${check}_$$cell.log; \
	done; exit $$status

# ---------------------------------------------------------------------------
# Tests and upkeep
# ---------------------------------------------------------------------------

test:
	tclsh tests/run.tcl

# A developer's copy of the locked files. CI never calls it.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
