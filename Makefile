# Tusra: sign-off, tests and single-bench runs
CONFIG := signoff/tusra.toml
BENCH ?= transfer
CORNER ?= tt

.PHONY: signoff test sim psrr lock clean

signoff:
	signoff run $(CONFIG)

test:
	tclsh tests/all.tcl

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# supply rejection, ten samples of 65 conversions: about six CPU-hours, outside CI
psrr:
	signoff sim sweeps/tusra.toml psrr --corner tt

lock:
	signoff lock

clean:
	rm -rf build
