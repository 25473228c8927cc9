# mackerel-ladder build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist rtl layout test unit register flow signoff response model-records clean

all: netlist rtl build/layout/integrator1.gds

netlist: $(NETLISTS)

rtl: build/rtl/test_register.vvp

# Netlist one leaf cell as a subcircuit
# xschem leaves the top .subckt lines commented, so they are opened here.
# Child cells are cut off because each leaf cell is netlisted on its own.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/$(@D) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' $< >$(@D)/$*.log 2>&1
	@awk '{ print } /^\*\*\.ends/ { exit }' $(@D)/$*.spice \
	  | sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' >$@.tmp && mv $@.tmp $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; exit 1; }

# Draw integrator1 and its picture
layout: build/layout/integrator1.gds doc/integrator1_layout.png

# Run Magic in the build folder, so that no cell views land in the sources
# Magic stays up after a script error, so the GDS is removed first and must come back.
build/layout/integrator1.gds: layout/integrator1.tcl
	@mkdir -p $(@D)
	@cd $(@D) && rm -f *.mag integrator1.gds && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  $(CURDIR)/layout/integrator1.tcl </dev/null >magic.log 2>&1; \
	  grep -E '^(drawing|writing) ' magic.log
	@test -s $@ || { grep -i error $(@D)/magic.log; echo "no GDS from layout/integrator1.tcl"; exit 1; }

doc/integrator1_layout.png: build/layout/integrator1.gds scripts/plot_layout.py
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=$@

# Compile the register for d_cosim
build/rtl/test_register.vvp: rtl/test_register.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Run the tests and the sign-off
test: all unit register signoff

unit:
	tclsh tests/run.tcl

register: build/rtl/logic_tb.vvp build/rtl/reset_tb.vvp
	vvp -n build/rtl/logic_tb.vvp
	vvp -n build/rtl/reset_tb.vvp

build/rtl/logic_tb.vvp: rtl/test_register.sv model/ladder_model.sv tests/rtl/logic_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/reset_tb.vvp: rtl/test_register.sv tests/rtl/reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Register through the stock OpenROAD flow
flow:
	tclsh scripts/flow.tcl

# Each configuration is run whole, and the open items are printed whatever the verdict.
signoff: all
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Filter response at the typical corner
response: all
	signoff sim signoff/ladder.toml trim --corner typical
	tclsh scripts/plot_response.tcl

# Trimmed code, cutoff and model over temperature at each process corner, too long for CI
# A row missed at some temperature is still recorded, so only a missing figure stops the table.
RECORD_TEMPS := -20,-15,-10,-5,0,5,10,15,20,25,30,35,40,45,50,55,60,65,70,75,80,85
RECORD_CORNERS := records_tt records_ss records_ff

model-records: netlist
	-signoff sim signoff/ladder.toml model --corner typical --out build/records/typical
	-for corner in $(RECORD_CORNERS); do \
	  signoff sim benches/model_records.toml model --corner $$corner --at temp=$(RECORD_TEMPS) -j 2 --out build/records/$$corner; \
	done
	echo 'source scripts/ladder.tcl; ladder::records_table [ladder::records_rows build/records {typical $(RECORD_CORNERS)} {typical 27}] doc/model_records.md "make model-records"' | tclsh

clean:
	rm -rf build
