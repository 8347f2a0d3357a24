#------------------------------------------------------------------------------
# Makefile   build, simulate and sign off morrow-pierce
#------------------------------------------------------------------------------
SIGNOFF_CONFIG := signoff/morrow_pierce.toml
JOBS           ?= $(shell nproc)
VVP            := build/rtl/backoff.vvp
PARAMETERS     := build/rtl/backoff_parameters.spice

.PHONY: all rtl layout picture sim measure check signoff test clean

all: rtl

#---- logic for the co-simulated benches ---------------------------------------
rtl: $(VVP) $(PARAMETERS)

$(VVP): rtl/backoff.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

$(PARAMETERS): rtl/backoff.sv benches/lib/logic_parameters.tcl benches/lib/system.tcl
	@mkdir -p $(dir $@)
	tclsh benches/lib/logic_parameters.tcl $< $@

#---- drawn core ------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/core.gds

# Magic exits with status 0 after a script error, so the log and the GDS are
# checked here
build/layout/core.gds: layout/core.tcl netlist/gain_chain.spice netlist/varactor.spice
	@rm -rf build/layout
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout.log 2>&1
	@if grep -q '^Error' build/layout.log || [ ! -s $@ ]; then \
	    tail -n 20 build/layout.log; echo "make layout: Magic did not write $@"; exit 1; \
	fi
	@grep 'core bounding box' build/layout.log

picture: build/layout/core.gds
	klayout -b -r layout/picture.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

#---- whole circuit at typical ---------------------------------------------------
sim: rtl
	signoff sim $(SIGNOFF_CONFIG) system --corner tt --samples 0 -j 1 --out build/sim \
	    | tee build/sim.log
	@steps=$$(grep -o 'backoff_steps=[^,]*' build/sim.log); \
	hold=$$(grep -o 'amp_hold=[^,]*' build/sim.log); \
	if [ -z "$$steps" ] || [ -z "$$hold" ]; then \
	    echo "make sim: the system bench printed no back-off steps or amplitude hold"; exit 1; \
	fi; \
	echo "back-off steps: $${steps#*=}"; echo "amplitude hold: $${hold#*=}"

#---- tests of the Tcl measurements ----------------------------------------------
measure:
	tclsh benches/tests/all.tcl

#---- the test command: measurements, then signoff on every configuration -------
check: rtl layout measure signoff

signoff:
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config -j $(JOBS) | tee build/$$(basename $$config .toml).signoff.log; \
	    verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "$$config: $$verdict"; status=1 ;; \
	    esac; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

test:
	.ci/run

clean:
	rm -rf build
