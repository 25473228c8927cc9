# mackerel-ladder build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist rtl layout test unit register control flow flow-control signoff response plots records model-records clean
.PHONY: record-hd3 record-trim record-crossings record-headroom record-load

all: netlist rtl build/layout/integrator1.gds build/extracted/integrator1_reduced.spice drawn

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
build/layout/integrator1.gds: layout/integrator1.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@cd $(@D) && rm -f *.mag integrator1.gds && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  $(CURDIR)/layout/integrator1.tcl </dev/null >magic.log 2>&1; \
	  grep -E '^(drawing|writing) ' magic.log
	@test -s $@ || { grep -i error $(@D)/magic.log; echo "no GDS from layout/integrator1.tcl"; exit 1; }

# integrator1 as the whole-filter benches simulate it
# Magic's extraction through signoff's extract command (flat, with the schematic's port order), then
# its gate fingers and parallel resistor units merged and its floating metal taken out. The extract
# command reads the cell's configuration without its extracted line, because that line names the
# reduced netlist made here.
build/extracted/integrator1_reduced.spice: build/layout/integrator1.gds scripts/reduce_extracted.tcl $(NETLISTS) spice/integrator1.spice signoff/integrator1.toml
	@mkdir -p build/extracted
	grep -v '^extracted = ' signoff/integrator1.toml >build/extracted/integrator1_magic.toml
	signoff extract build/extracted/integrator1_magic.toml integrator1
	tclsh scripts/reduce_extracted.tcl build/extracted/integrator1.spice $@

doc/integrator1_layout.png: build/layout/integrator1.gds scripts/plot_layout.py
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=$@

# Leaf cells drawn on their own, each with its configuration in signoff/
DRAWN := level_shifter atb_switch vcm_ref bias

.PHONY: drawn
drawn: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/extracted/%_reduced.spice) $(DRAWN:%=doc/%_layout.png)

# Run Magic in a folder of the cell's own, so that two cells never share cell views
$(DRAWN:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout/$*.magic
	@cd build/layout/$*.magic && rm -f *.mag $*.gds && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1; \
	  grep -E '^(drawing|writing) ' magic.log
	@test -s build/layout/$*.magic/$*.gds || { grep -i error build/layout/$*.magic/magic.log; echo "no GDS from layout/$*.tcl"; exit 1; }
	@mv build/layout/$*.magic/$*.gds $@

# Magic's extraction through signoff's extract command, then reduced as integrator1's
$(DRAWN:%=build/extracted/%_reduced.spice): build/extracted/%_reduced.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml scripts/reduce_extracted.tcl
	signoff extract signoff/$*.toml $*
	tclsh scripts/reduce_extracted.tcl build/extracted/$*.spice $@

$(DRAWN:%=doc/%_layout.png): doc/%_layout.png: build/layout/%.gds scripts/plot_layout.py
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=$@

# Compile the register for d_cosim
build/rtl/test_register.vvp: rtl/test_register.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Run the tests and the sign-off
test: all unit register control signoff

unit:
	tclsh tests/run.tcl

register: build/rtl/logic_tb.vvp build/rtl/reset_tb.vvp
	vvp -n build/rtl/logic_tb.vvp
	vvp -n build/rtl/reset_tb.vvp

control: build/rtl/control_tb.vvp build/rtl/control_reset_tb.vvp build/rtl/control_logic_tb.vvp
	vvp -n build/rtl/control_tb.vvp
	vvp -n build/rtl/control_reset_tb.vvp
	vvp -n build/rtl/control_logic_tb.vvp

build/rtl/control_tb.vvp: rtl/ladder_control.sv tests/rtl/control_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/control_reset_tb.vvp: rtl/ladder_control.sv tests/rtl/control_reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The register's own bench, on the control logic through a register view
build/rtl/control_logic_tb.vvp: rtl/ladder_control.sv tests/rtl/register_shell.sv model/ladder_model.sv tests/rtl/logic_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/logic_tb.vvp: rtl/test_register.sv model/ladder_model.sv tests/rtl/logic_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/reset_tb.vvp: rtl/test_register.sv tests/rtl/reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Register through the stock OpenROAD flow
flow:
	tclsh scripts/flow.tcl

# Control logic through the same flow
flow-control:
	tclsh scripts/flow.tcl control

# Each configuration is run whole, all at once, and each one's output is printed when all are done;
# the open items are printed whatever the verdict.
# Each runs four benches at a time, because processor time grows with the load on this machine.
# Eight copies of one CMFB deck side by side took 136 s each, four took 97 s and one 76 s, with
# other work running beside them.
# The comparator's configuration is left out, because its offset bench takes about 27
# processor-minutes and its rows are open (signoff/pending).
CONFIGS := $(filter-out %.limits.toml signoff/comparator.toml,$(wildcard signoff/*.toml))
signoff: all
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run -j 4 $$config >build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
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
# The three corners run at once, each on this many cores
RECORD_MODEL_JOBS ?= 3

model-records: netlist
	-signoff sim signoff/ladder.toml model --corner typical --out build/records/typical
	-for corner in $(RECORD_CORNERS); do \
	  signoff sim benches/model_records.toml model --corner $$corner --at temp=$(RECORD_TEMPS) -j $(RECORD_MODEL_JOBS) --out build/records/$$corner & \
	done; wait
	echo 'source scripts/ladder.tcl; ladder::records_table [ladder::records_rows build/records {typical $(RECORD_CORNERS)} {typical 27}] doc/model_records.md "make model-records"' | tclsh

# Datasheet plots from schematic runs under build/plots
# Each run is made once, and its stamp keeps it from being made again.
# A figure outside its row still leaves its data, so the stamp follows the data files, not the verdict.
PLOTS := build/plots
CORNERS := typical slow fast slow_cold
comma := ,
empty :=
space := $(empty) $(empty)

plots: doc/response_corners.png doc/cutoff_code.png doc/noise_density.png doc/cmfb_loops.png

$(PLOTS)/trim.done: | all
	-signoff sim signoff/ladder.toml trim --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 2 --out $(PLOTS)/trim
	for corner in $(CORNERS); do test -s $(PLOTS)/trim/spec/trim/$$corner/cutoff.data || exit 1; done
	touch $@

$(PLOTS)/noise.done: | all
	-signoff sim signoff/ladder.toml noise --corner typical --samples 0 --out $(PLOTS)/noise
	test -s $(PLOTS)/noise/spec/noise/typical/noise_density.data
	touch $@

$(PLOTS)/cmfb.done: | all
	-signoff sim signoff/ladder.toml cmfb --corner typical --samples 0 --out $(PLOTS)/cmfb
	for node in 1 2 3 4 5; do test -s $(PLOTS)/cmfb/spec/cmfb/typical/loop_node$$node.data || exit 1; done
	touch $@

doc/response_corners.png: $(PLOTS)/trim.done scripts/plot_responses.tcl scripts/plot_data.tcl
	tclsh scripts/plot_responses.tcl $(PLOTS)/trim $@ $(CORNERS)

doc/cutoff_code.png: $(PLOTS)/trim.done scripts/plot_cutoff.tcl scripts/plot_data.tcl
	tclsh scripts/plot_cutoff.tcl $(PLOTS)/trim $@ $(CORNERS)

doc/noise_density.png: $(PLOTS)/noise.done scripts/plot_noise.tcl scripts/plot_data.tcl
	tclsh scripts/plot_noise.tcl $(PLOTS)/noise $@ typical

doc/cmfb_loops.png: $(PLOTS)/cmfb.done scripts/plot_loops.tcl scripts/plot_data.tcl
	tclsh scripts/plot_loops.tcl $(PLOTS)/cmfb $@ typical

# Records outside CI, each run once into its own folder under build/records
# They are not part of the sign-off, because they take hours between them.
RECORDS := benches/records.toml
CROSSINGS := fast_hot_low,fast_wcs,slow_bcs
RECORD_JOBS ?= 2

records: record-hd3 record-trim record-crossings record-headroom

record-hd3: all
	signoff sim $(RECORDS) hd3 --corner fast --samples 10 -j $(RECORD_JOBS) --out build/records/hd3_mismatch

record-trim: all
	signoff sim $(RECORDS) trim --corner typical --samples 10 -j $(RECORD_JOBS) --out build/records/trim_mismatch

# Run the short benches of every block over the crossings in one batch
record-crossings: all
	signoff sim $(RECORDS) trim startup cmfb cmfb_op ladder_op --corner $(CROSSINGS) --samples 0 --schematic -j $(RECORD_JOBS) --out build/records/crossings

record-headroom: all
	signoff sim $(RECORDS) ladder_op --corner slow --samples 0 --schematic --out build/records/headroom

# Trim and CMFB at the ends of the output load range, at every corner, into doc/load_range.md
# The 1 pF trim runs come last, as the reference for the cutoff shift. A run that fails still
# leaves the others, so only the table's own check stops the target. The trim bench runs two
# decks at once and the cmfb bench three, so one run at a time keeps to three cores.
LOAD_RECORDS := benches/load_records.toml
LOAD_CORNERS := typical,slow,fast,slow_cold,slow_smallcap
RECORD_LOAD_JOBS ?= 1

record-load: all
	@mkdir -p build/records
	git describe --always --dirty >build/records/load_commit
	-signoff sim $(LOAD_RECORDS) trim --corner $(LOAD_CORNERS) --at cload=0.8p,1.2p --samples 0 -j $(RECORD_LOAD_JOBS) --out build/records/load_trim
	-signoff sim $(LOAD_RECORDS) cmfb --corner $(LOAD_CORNERS) --at cload=0.8p,1.2p --samples 0 -j $(RECORD_LOAD_JOBS) --out build/records/load_cmfb
	-signoff sim $(LOAD_RECORDS) trim --corner $(LOAD_CORNERS) --at cload=1p --samples 0 -j $(RECORD_LOAD_JOBS) --out build/records/load_reference
	tclsh scripts/load_table.tcl build/records/load_trim build/records/load_cmfb build/records/load_reference doc/load_range.md "make record-load" $$(cat build/records/load_commit)

clean:
	rm -rf build
