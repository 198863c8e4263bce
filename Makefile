# weatherproof-ldo

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := ldo_bias ldo_ea ldo_buffer ldo_pass ldo_divider
NETLISTS := $(CELLS:%=build/%.spice) $(CELLS:%=build/lvs/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout model model-records datasheet-tables layout-png typical test signoff check crossings train-sweep curves clean

all: netlists layout model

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

# drawn core cells, one prerequisite each
layout: build/layout/ldo_bias.gds build/layout/ldo_ea.gds build/layout/ldo_buffer.gds

# Magic reads commands from stdin once a script stops, so a script that
# fails would hang or leave an old GDS behind; the target is removed first.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< </dev/null
	@test -s $@ || { echo "$<: no layout written"; exit 1; }

# behavioural model, compiled for ngspice
model: build/model/ldo.osdi

build/model/ldo.osdi: model/ldo.va
	@mkdir -p build/model
	openvaf $< -o $@

# records too long for CI, from the model fitted at tt
MODEL_RUN := build/signoff/model_records
model-records: netlists layout model
	signoff sim signoff/ldo.toml model --corner tt --out $(MODEL_RUN)
	tclsh scripts/model_records.tcl $(MODEL_RUN)/spec/model/tt build/model/records doc/model_records.rst \
	    "commit $$(git rev-parse --short HEAD)"

# datasheet tables from the last sign-off run of signoff/ldo.toml; RUN names it
RUN ?= the last signoff run of signoff/ldo.toml
datasheet-tables:
	tclsh scripts/datasheet_tables.tcl build/signoff/ldo/spec "$(RUN)" doc/characteristics.rst

# layout pictures for the documents
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py ldo_bias
	$(PYTHON_EXE) scripts/layout_png.py ldo_ea
	$(PYTHON_EXE) scripts/layout_png.py ldo_buffer

# typical load step, figures printed
typical: netlists layout
	signoff sim signoff/ldo.toml load_step --corner tt

test:
	tclsh tests/all.tcl

signoff: netlists layout model
	signoff run signoff/ldo.toml

# tests, then every sign-off configuration with its wall time, then the open items
check: netlists layout model
	tclsh tests/all.tcl
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	    start=$$(date +%s); signoff run $$config || status=1; \
	    echo "$$config: sign-off wall time $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "==== signoff/pending"; cat signoff/pending; exit $$status

# leaf benches once at the corner crossings outside CI, two benches at a time;
# a run that gives no value fails the target, a missed row is only printed
CROSSINGS := ss_cold ff_hot ss_low_passives ff_high_passives ss_cold_5v0 ff_hot_2v3
LEAF_BENCHES := bias ea buffer pass divider
crossings: netlists layout
	@mkdir -p build/crossings
	@echo $(LEAF_BENCHES) | xargs -n 1 -P 2 sh -c 'for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml $$0 --corner $$corner > build/crossings/$$0.$$corner.log 2>&1 || true; \
	done'
	@cat build/crossings/*.log | grep -v '^Not a sign-off' | tee build/crossings/summary.txt
	@! grep -q 'not measured\|exit code\|no line' build/crossings/summary.txt

# trains of load steps outside CI, as bench load_train: the time at 1 mA after a
# release swept with TRAIN_HIGH at 30 mA, then the time at 30 mA swept with
# TRAIN_LOW at 1 mA, each at ff_hot and 5.0 V over eight fixed-seed mismatch
# samples and at every other corner and supply without mismatch; TRAIN_HIGH and
# TRAIN_LOW are the least times that the datasheet allows; a run that gives no
# value fails the target, a missed row is only printed
TRAIN_HIGH := 5e-7
TRAIN_LOW := 1.5e-6
TRAIN_LOW_SWEEP := 7e-7,9e-7,1.1e-6,1.3e-6,1.5e-6,2e-6
TRAIN_HIGH_SWEEP := 2.5e-7,3.5e-7,7e-7,1e-6
TRAIN_RUNS := low_mismatch high_mismatch low_corners high_corners
TRAIN_OTHER := --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.3,5.0 --samples 0
train-sweep: netlists layout
	@mkdir -p build/train_sweep
	@for run in $(TRAIN_RUNS); do \
	    case $$run in \
	    low_mismatch) set -- $$run "--corner ff_hot --samples 8 --at vdd=5.0" $(TRAIN_HIGH) $(TRAIN_LOW_SWEEP);; \
	    high_mismatch) set -- $$run "--corner ff_hot --samples 8 --at vdd=5.0" $(TRAIN_HIGH_SWEEP) $(TRAIN_LOW);; \
	    low_corners) set -- $$run "$(TRAIN_OTHER)" $(TRAIN_HIGH) $(TRAIN_LOW_SWEEP);; \
	    high_corners) set -- $$run "$(TRAIN_OTHER)" $(TRAIN_HIGH_SWEEP) $(TRAIN_LOW);; \
	    *) echo "train-sweep: unknown run $$run"; exit 1;; \
	    esac; \
	    echo "train-sweep: $$1"; \
	    signoff sim signoff/ldo.toml load_train -j 8 $$2 --at thigh=$$3 --at tlow=$$4 \
	        --out build/signoff/train_$$1 > build/train_sweep/$$1.log 2>&1; \
	    grep -q "^load_train " build/train_sweep/$$1.log || { echo "train-sweep: no value, see build/train_sweep/$$1.log"; exit 1; }; \
	    cp build/signoff/train_$$1/spec/values.csv build/train_sweep/$$1.csv; \
	 done
	@cat build/train_sweep/*.log | grep '^load_train' | tee build/train_sweep/summary.txt
	@! grep -q 'not measured\|exit code\|no line\|=none' build/train_sweep/summary.txt

# datasheet curves from runs at the typical corner, two at a time and each in
# its own folder, and a run that prints no value fails the target
CURVE_RUNS := load_step:load_step:vdd=3.3:ilow=1e-3:ihigh=0.03 \
    load_step_off:load_step_off:vdd=3.3:ilow=1e-3:ihigh=0.03 \
    loop_0m1:loop:vdd=3.3:iload=1e-4 loop_50m:loop:vdd=3.3:iload=5e-2 \
    psrr_3v0:psrr:vdd=3.0 psrr_5v0:psrr:vdd=5.0 \
    dropout:dropout \
    startup_0m1:startup:vdd=3.3:iload=1e-4 startup_50m:startup:vdd=3.3:iload=5e-2
curves: netlists layout
	@command -v gnuplot >/dev/null || { echo "curves: gnuplot is not installed (apt-get install gnuplot-nox)"; exit 1; }
	@mkdir -p build/curves
	@echo $(CURVE_RUNS) | xargs -n 1 -P 2 sh -c 'IFS=:; set -- $$0; name=$$1; bench=$$2; shift 2; \
	    at=""; for value in "$$@"; do at="$$at --at $$value"; done; IFS=" "; \
	    log=build/curves/$$name.log; \
	    signoff sim signoff/ldo.toml $$bench --corner tt -j 1 $$at --out build/signoff/curves_$$name > $$log 2>&1; \
	    line=$$(grep "^$$bench tt" $$log | head -n 1); echo "$$name: $$line"; \
	    echo "$$line" | grep -q "^$$bench tt[^:]*: [a-z][a-z0-9_]*=[-+.0-9]" && ! echo "$$line" | grep -q "=none" || \
	    { echo "$$name: no value, see $$log"; exit 1; }'
	tclsh scripts/curves.tcl

clean:
	rm -rf build
