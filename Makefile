# Tusra: sign-off, tests and single-bench runs
CONFIG := signoff/tusra.toml
CELLS := tusra_ota tusra_follower_p tusra_follower_n
BENCH ?= transfer
CORNER ?= tt
PYTHON_EXE ?= python3

.PHONY: signoff test sim psrr lock clean

# the three drawn cells alone, then the stage with them extracted; each run prints its own verdict
signoff: layout
	status=0; for config in $(CELLS:%=signoff/%.toml) $(CONFIG); do signoff run $$config || status=1; done; exit $$status

test:
	tclsh tests/all.tcl

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# supply rejection, ten samples of 65 conversions: about six CPU-hours, outside CI; on
# Magic's own extraction, because the merged netlists share one mismatch draw a device
psrr: layout
	signoff sim sweeps/tusra.toml psrr --corner tt -D cell_netlists=build/extracted

lock:
	signoff lock

clean:
	rm -rf build

# drawn core: the OTA and both followers from the kit's PCells, extracted by Magic, then
# with their parallel fingers merged for the stage benches
#
# Each cell is extracted under its own configuration, because signoff/tusra.toml refuses
# to load before the merged netlists exist. A layout that does not match its schematic
# gets no merged netlist and does not stop the build, so that the cell's own LVS check
# can report it (the planted pair-order fault); the stage configuration then fails on
# the missing file.
.PHONY: layout
layout:
	$(PYTHON_EXE) layout/draw_core.py build/gds
	rm -rf build/merged
	for cell in $(CELLS); do \
	  if signoff extract signoff/$$cell.toml $$cell; then \
	    tclsh scripts/merge_fingers.tcl build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	  else echo "$$cell: no merged netlist, because its layout does not match the schematic"; fi; \
	done

# Transfer's code centres at tt under KLU and under ngspice's default solver, which must
# agree within 0.2 mV; outside CI. signoff reports the transfer rows as not measured,
# because this run prints only the solver figures, so the bench's own line decides.
.PHONY: solvers
solvers:
	rm -rf build/solvers
	-TUSRA_SOLVERS=1 signoff sim $(CONFIG) transfer --corner tt --out build/solvers
	grep solver_difference_mv build/solvers/spec/transfer/tt/command.log

# Each block's shortest bench once at the crossings beyond the four corners (sweeps/crossings.toml),
# outside CI; each run's figures are in build/crossings/BENCH/CORNER/spec/table.md
CROSSINGS := ff_hot_low ss_cold_fast_passives ff_hot_slow_passives
CROSSING_BENCHES := ota cmfb_step follower loopgain thresholds
.PHONY: crossings
crossings: layout
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim sweeps/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$bench/$$corner \
	    > build/crossings_$${bench}_$$corner.log 2>&1 || { echo "failed: $$bench at $$corner"; status=1; }; \
	done; done; exit $$status
