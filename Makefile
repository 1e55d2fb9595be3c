# ----------------------------------------------------------------------------
# Makefile    Generation, own tests and sign-off of the column
# ----------------------------------------------------------------------------

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS   := readout_mirror mirror_1to4
CONFIG  := signoff/cim_column.toml

.PHONY: all cells test signoff clean

all: cells signoff

# ============================================================================
# Layouts
# ============================================================================

# Every cell is regenerated on each call, because a generator run takes
# well under a second and a stale GDS would slip past sign-off.
cells:
	@mkdir -p build/log
	@for cell in $(CELLS); do \
		echo "generate $$cell"; \
		rm -f build/gds/$$cell.gds build/mag/$$cell.mag; \
		$(MAGIC) cells/$$cell.tcl </dev/null >build/log/$$cell.log 2>&1 || { cat build/log/$$cell.log; exit 1; }; \
		test -s build/gds/$$cell.gds || { echo "no GDS for $$cell"; cat build/log/$$cell.log; exit 1; }; \
	done

# ============================================================================
# Checks
# ============================================================================

test:
	tclsh tests/all.tcl

signoff: cells
	signoff run $(CONFIG)

clean:
	rm -rf build
