# weatherproof-ldo

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS := ldo_bias ldo_ea ldo_buffer ldo_pass ldo_divider
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists typical test signoff crossings clean

all: netlists

netlists: $(NETLISTS)

# netlist one leaf and check its port order against the symbol
build/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@tclsh scripts/check_netlist.tcl $@ cells/$*.sym

# typical load step, figures printed
typical: netlists
	signoff sim signoff/ldo.toml load_step --corner tt

test:
	tclsh tests/all.tcl

signoff: netlists
	signoff run signoff/ldo.toml

# leaf benches at the corner crossings, results kept in doc/crossings.rst
crossings: netlists
	tclsh scripts/crossings.tcl

clean:
	rm -rf build
