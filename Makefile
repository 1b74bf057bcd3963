# Tapcal: sizing, netlists, layouts, checks and sign-off of the timer

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

TAPCAL := tclsh tapcal/tapcal
SIGNOFF := signoff run signoff/timer.toml

# print how long each stage took
stage = @start=$$(date +%s); echo "== $(1)"; $(2); status=$$?; \
	echo "== $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all devices size netlist layout check controller rtl-check converge test tcltest signoff ramp-time \
	print-tests clean

all: size netlist layout controller check converge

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

# The controller's Verilator model for d_cosim. vlnggen exits 0 even when Verilator fails,
# so the library must be there afterwards.
controller: build/rtl/timer_ctrl.so

build/rtl/timer_ctrl.so: rtl/timer_ctrl.v
	$(call stage,controller,rm -rf build/rtl/model && mkdir -p build/rtl/model && cd build/rtl/model \
		&& ngspice -b vlnggen $(CURDIR)/rtl/timer_ctrl.v > build.log 2>&1 && test -f timer_ctrl.so \
		&& cp timer_ctrl.so ../timer_ctrl.so || { tail -n 20 build.log; false; })

rtl-check:
	$(call stage,rtl-check,bash rtl/check.sh build/rtl)

converge:
	$(call stage,converge,$(TAPCAL) converge)

tcltest: devices netlist controller
	$(call stage,tcltest,tclsh tapcal/tests/all.tcl | tee build/tcltest.txt)

# one extracted ramp run at tt, timed on its own for the CI budget
ramp-time: layout
	$(call stage,ramp-time,signoff sim signoff/timer.toml ramp --corner tt)

signoff: layout
	$(call stage,signoff,$(SIGNOFF))

test: tcltest check ramp-time signoff
	@echo "== pending rows"
	@cat signoff/pending
	@tail -n 1 build/tcltest.txt | sed 's/^/tests: /'

clean:
	rm -rf build

print-tests:
	@tail -n 1 build/tcltest.txt | sed 's/^/tests: /'
