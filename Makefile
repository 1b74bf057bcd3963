# Tapcal: sizing, netlists, layouts, checks and sign-off of the timer

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

TAPCAL := tclsh tapcal/tapcal
SIGNOFF := signoff run signoff/timer.toml

# print how long each stage took
stage = @start=$$(date +%s); echo "== $(1)"; $(2); status=$$?; \
	echo "== $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all devices size netlist layout check test tcltest signoff ramp-time print-tests clean

all: size netlist layout check

devices:
	$(call stage,devices,$(TAPCAL) devices)

size: devices
	$(call stage,size,$(TAPCAL) size timer)

netlist:
	$(call stage,netlist,$(TAPCAL) netlist timer)

layout: netlist
	$(call stage,layout,$(TAPCAL) layout timer)

check: devices netlist
	$(call stage,check,$(TAPCAL) check timer)

tcltest: devices netlist
	$(call stage,tcltest,tclsh tapcal/tests/all.tcl | tee build/tcltest.txt)

# one extracted ramp run at tt, timed on its own for the CI budget
ramp-time: layout
	$(call stage,ramp-time,signoff sim signoff/timer.toml ramp --corner tt)

signoff: layout
	$(call stage,signoff,$(SIGNOFF))

test: tcltest ramp-time signoff
	@echo "== pending rows"
	@cat signoff/pending
	@tail -n 1 build/tcltest.txt | sed 's/^/tests: /'

clean:
	rm -rf build

print-tests:
	@tail -n 1 build/tcltest.txt | sed 's/^/tests: /'
