# ----------------------------------------------------------------------------
# Makefile    Generation, own tests and sign-off of the column
# ----------------------------------------------------------------------------

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS   := readout_mirror mirror_1to4 sense_comparator cim_array cim_array_trim cascode_bias load_pair
CONFIG  := signoff/cim_column.toml

.PHONY: all cells model test lde signoff antenna clean

all: cells model lde signoff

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
# Sequencer model
# ============================================================================

# One d_cosim model per column height, rows16 for cim_column and rows4 for
# cim_column_trim. vlnggen exits 0 when Verilator fails, so the library
# itself is checked.
model: build/cosim/rows16/cim_sequencer.so build/cosim/rows4/cim_sequencer.so

build/cosim/rows%/cim_sequencer.so: rtl/cim_sequencer.v
	@echo "model rows$*"
	@rm -rf build/cosim/rows$*
	@mkdir -p build/cosim/rows$*
	@cd build/cosim/rows$* && ngspice vlnggen -- -GROWS=$* ../../../rtl/cim_sequencer.v \
		>build.log 2>&1 || { cat build.log; exit 1; }
	@test -s $@ || { cat build/cosim/rows$*/build.log; echo "model: no $@"; exit 1; }

# ============================================================================
# Checks
# ============================================================================

test:
	tclsh tests/all.tcl

signoff: cells
	signoff run $(CONFIG)

# The check exits 0 whenever it has measured a cell, so the target reads
# the count from its last line, and a missing line fails as a crash does.
lde: cells
	@mkdir -p build/lde
	@status=0; \
	for cell in $(CELLS); do \
		echo "lde $$cell"; \
		rm -f build/lde/$$cell.txt; \
		if ! tclsh tools/lde_check.tcl -work build/lde/$$cell.work build/mag/$$cell.mag \
				>build/lde/$$cell.txt 2>&1; then \
			cat build/lde/$$cell.txt; \
			echo "lde: the check could not run on $$cell"; \
			status=1; \
			continue; \
		fi; \
		cat build/lde/$$cell.txt; \
		count=$$(sed -n 's/^violations = \([0-9][0-9]*\)$$/\1/p' build/lde/$$cell.txt); \
		if [ -z "$$count" ]; then \
			echo "lde: no violation count for $$cell"; \
			status=1; \
		elif [ "$$count" -ne 0 ]; then \
			echo "lde: $$cell has $$count violations"; \
			status=1; \
		fi; \
	done; \
	exit $$status

# Each cell gets a fresh run folder, so a report left from an earlier run
# cannot stand in for a run that failed. The kit's runner exits 1 on markers
# as well as on its own faults, so its status only fails the target when the
# count has found no marker to explain it.
antenna: cells
	@test -n "$(PYTHON_EXE)" || { echo "antenna: PYTHON_EXE is not set"; exit 1; }
	@reports=""; faults=""; \
	for cell in $(CELLS); do \
		echo "antenna $$cell"; \
		rm -rf build/antenna/$$cell; \
		mkdir -p build/antenna/$$cell; \
		$(PYTHON_EXE) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
			--path=build/gds/$$cell.gds --run_dir=build/antenna/$$cell \
			--topcell=$$cell --antenna_only >build/antenna/$$cell/run.log 2>&1 \
			|| faults="$$faults $$cell"; \
		reports="$$reports $$cell build/antenna/$$cell/$${cell}_$${cell}_antenna.lyrdb"; \
	done; \
	status=0; tclsh tools/antenna_count.tcl $$reports || status=$$?; \
	if [ $$status -eq 0 ] && [ -n "$$faults" ]; then \
		for cell in $$faults; do \
			echo "antenna: run_drc.py failed on $$cell without markers"; \
			tail -n 20 build/antenna/$$cell/run.log; \
		done; \
		exit 1; \
	fi; \
	exit $$status

clean:
	rm -rf build
