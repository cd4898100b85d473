# Tusra: sign-off, tests and single-bench runs
CONFIG := signoff/tusra.toml
BENCH ?= transfer
CORNER ?= tt

.PHONY: signoff test sim lock clean

signoff:
	signoff run $(CONFIG)

test:
	tclsh tests/all.tcl

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock

clean:
	rm -rf build
