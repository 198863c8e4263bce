# weatherproof-ldo

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
CELLS := ldo_bias ldo_ea ldo_buffer ldo_pass ldo_divider
NETLISTS := $(CELLS:%=build/%.spice) $(CELLS:%=build/lvs/%.spice)

.PHONY: all netlists typical test signoff check clean

all: netlists

netlists: $(NETLISTS)

# netlist one leaf and check its port order against the symbol
build/%.spice: cells/%.sch cells/%.sym scripts/check_netlist.tcl
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL)' -o build -N $*.spice $<
	@tclsh scripts/check_netlist.tcl $@ cells/$*.sym

# the same leaf for LVS, without the lvs_ignore wire loads
build/lvs/%.spice: cells/%.sch cells/%.sym scripts/check_netlist.tcl
	@mkdir -p build/lvs $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL); set lvs_ignore 1' -o build/lvs -N $*.spice $<
	@tclsh scripts/check_netlist.tcl $@ cells/$*.sym

# typical load step, figures printed
typical: netlists
	signoff sim signoff/ldo.toml load_step --corner tt

test:
	tclsh tests/all.tcl

signoff: netlists
	signoff run signoff/ldo.toml

# tests, then the whole sign-off with its wall time, then the open items
check: netlists
	tclsh tests/all.tcl
	@start=$$(date +%s); status=0; signoff run signoff/ldo.toml || status=$$?; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	echo "==== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
