# KARIS build and test

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := karis_lane karis_conveyor karis_memories karis_divider karis_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := build/xschem/home
COSIM := build/cosim/karis_sequencer_cosim.so
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/karis_*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all netlist cosim layout pex lint tcl-test signoff test frame reltol clean schematic-results docs

all: netlist cosim layout pex build/lvs/karis_channel.spice

# SCHEMATICS
netlist: $(NETLISTS)

# xschem needs a ~/.xschem folder, and parallel runs need undo kept in memory
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set undo_type memory' -o $(abspath build/xschem) -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }

# LAYOUT
# Each script draws one cell with the kit's device generators and writes its GDS in build/layout.
layout: $(LAYOUTS)

# Magic exits 0 after an error in the script, so the log is read for one.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1 || { cat $*.log; exit 1; }
	@! grep -E '^Error|Error parsing' build/layout/$*.log || { rm -f $@; exit 1; }
	@test -f $@ || { cat build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

# SIMULATION NETLISTS OF THE DRAWN CELLS
# Magic's extraction, checked against the schematic by signoff, with parallel fingers
# joined (tcl/merge_fingers.tcl), so that the channel's transient runs take less time.
PEX := $(patsubst build/layout/%.gds,build/pex/%.spice,$(LAYOUTS))

pex: $(PEX)

build/pex/%.spice: build/layout/%.gds build/xschem/%.spice tcl/merge_fingers.tcl
	@mkdir -p build/pex
	signoff extract signoff/$*.toml $* > build/pex/$*.log 2>&1 || { cat build/pex/$*.log; exit 1; }
	tclsh tcl/merge_fingers.tcl build/extracted/$*.spice > $@ || { rm -f $@; exit 1; }

# The whole channel's schematic is its LVS netlist, with the leaves as subcircuits.
build/pex/karis_channel.spice: build/layout/karis_channel.gds build/lvs/karis_channel.spice tcl/merge_fingers.tcl
	@mkdir -p build/pex
	signoff extract signoff/karis_channel.toml karis_channel > build/pex/karis_channel.log 2>&1 || { cat build/pex/karis_channel.log; exit 1; }
	tclsh tcl/merge_fingers.tcl build/extracted/karis_channel.spice > $@ || { rm -f $@; exit 1; }

# The whole channel's layout reads its leaves' GDS, and its LVS needs the leaves as subcircuits.
build/layout/karis_channel.gds: $(filter-out build/layout/karis_channel.gds,$(LAYOUTS))

build/lvs/karis_channel.spice: $(NETLISTS) spice/karis_channel.spice
	@mkdir -p build/lvs
	{ for netlist in $(NETLISTS); do sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\.end$$/.ends/' $$netlist; done; \
	  cat spice/karis_channel.spice; } > $@

# SEQUENCER FOR D_COSIM
# vlnggen names the library after its one Verilog file, so the sources are joined into it.
cosim: $(COSIM)

$(COSIM): rtl/karis_sequencer.sv rtl/karis_sequencer_cosim.sv
	@mkdir -p build/cosim
	rm -rf build/cosim/karis_sequencer_cosim_obj_dir $@
	cat $^ > build/cosim/karis_sequencer_cosim.v
	cd build/cosim && ngspice vlnggen karis_sequencer_cosim.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

lint:
	verilator --lint-only -Wall --top-module karis_sequencer_cosim rtl/karis_sequencer.sv rtl/karis_sequencer_cosim.sv
	verilator --lint-only -Wall --top-module karis_model model/karis_model.sv

# SEQUENCER BENCHES AND FLOW
# The bench and the reset test run in Icarus, in signoff's run folder when signoff starts
# them. The flow runs the kit's stock OpenROAD scripts in build/flow.
.PHONY: sequencer-bench sequencer-reset flow
SEQUENCER_OUT ?= $(or $(SIGNOFF_DIR),build/seq)

sequencer-bench:
	@mkdir -p $(SEQUENCER_OUT)/bench
	iverilog -g2012 -o $(SEQUENCER_OUT)/bench/karis_sequencer_tb.vvp \
	  verif/karis_sequencer_tb.sv rtl/karis_sequencer.sv model/karis_model.sv
	vvp -n $(SEQUENCER_OUT)/bench/karis_sequencer_tb.vvp

sequencer-reset:
	@mkdir -p $(SEQUENCER_OUT)/reset
	iverilog -g2012 -o $(SEQUENCER_OUT)/reset/karis_sequencer_reset_tb.vvp \
	  verif/karis_sequencer_reset_tb.sv rtl/karis_sequencer.sv
	vvp -n $(SEQUENCER_OUT)/reset/karis_sequencer_reset_tb.vvp

flow:
	tclsh flow/karis_sequencer.tcl build/flow

# TESTS
tcl-test:
	tclsh tests/tcl/all.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: all lint tcl-test signoff

# One frame at one corner, with a plot of the four lanes
frame: all
	signoff sim signoff/karis.toml frame --corner $(CORNER) --samples 0 -j 2
	tclsh tcl/plot_frame.tcl build/signoff/karis.sim.frame/spec/frame/$(CORNER) build/frame_$(CORNER).png

clean:
	rm -rf build

# SCHEMATIC FIGURES
# The same rows with every block from its schematic, for the README's table beside the
# extracted figures of the sign-off run. The configuration is signoff/karis.toml with the
# drawn cells' layouts left out.
build/schematic/karis_schematic.toml: signoff/karis.toml
	@mkdir -p build/schematic
	awk '/^\[\[cell\]\]/ {skip = 1; next} skip && /^(name|layout|schematic|extracted) =/ {next} {skip = 0; print}' $< \
	  | sed -e 's/, "karis_channel"\]/]/' > $@

schematic-results: all build/schematic/karis_schematic.toml
	signoff run build/schematic/karis_schematic.toml --only spec --out build/signoff/karis_schematic || true
	tclsh tcl/results_table.tcl signoff/karis.toml build/signoff/karis_schematic build/signoff/karis > build/results_table.md
	@cat build/results_table.md

# DATASHEET AND README
# Tables and curves from one sign-off run (RUN, the build/signoff folder of a `make test`)
# and its schematic twin (make schematic-results), spliced into README.md and the datasheet.
# RUN_NAME says which run that was, for example "the .ci/run of commit abc1234".
RUN ?= build/signoff
SCHEMATIC_RUN ?= build/signoff/karis_schematic
DOC_CELLS := karis_lane karis_conveyor karis_memories karis_divider karis_bias karis_channel

docs:
	@test -n "$(RUN_NAME)" || { echo "give RUN_NAME, the run that RUN holds"; exit 1; }
	@mkdir -p build/doc doc/plots
	{ echo "Generated by \`make docs\`: ext from the sign-off run of $(RUN_NAME), sch from \`make schematic-results\` on the same sources."; echo; \
	  tclsh tcl/results_table.tcl signoff/karis.toml $(SCHEMATIC_RUN) $(RUN)/karis; } > build/doc/results.md
	{ echo "Generated by \`make docs\` from the cells' own sign-off runs in $(RUN_NAME)."; echo; \
	  tclsh tcl/doc_tables.tcl areas $(RUN) $(DOC_CELLS); } > build/doc/areas.md
	tclsh tcl/plot_curves.tcl transfer $(RUN)/karis/spec doc/plots/transfer.png
	tclsh tcl/plot_curves.tcl spread $(RUN)/karis/spec doc/plots/spread.png
	tclsh tcl/plot_curves.tcl settling $(RUN)/karis/spec doc/plots/settling.png
	tclsh tcl/plot_frame.tcl $(RUN)/karis/spec/frame/tt doc/plots/frame_tt.png
	$(PYTHON_EXE) layout/render_png.py build/layout/karis_channel.gds karis_channel doc/plots/channel_layout.png
	{ echo "Generated by \`make docs\` from $(RUN_NAME) (tcl/plot_curves.tcl, tcl/plot_frame.tcl, layout/render_png.py)."; echo; \
	  echo "Output and distance from the best-fit line against input, both ranges, three corners (wide range from the linearity bench, narrow range from the two frame benches):"; \
	  echo; echo "![transfer](plots/transfer.png)"; echo; \
	  echo "Lane 1 against the four-lane mean for each of the eight mismatch seeds of the spread bench, with triple sampling and with offset subtraction alone:"; \
	  echo; echo "![spread](plots/spread.png)"; echo; \
	  echo "Output in the settling bench's second output phase, 95% after 5% (order 1) and 5% after 95% (order 2):"; \
	  echo; echo "![settling](plots/settling.png)"; echo; \
	  echo "One frame at tt, lanes at 20, 40, 60 and 80% of narrow full scale, read in its second frame:"; \
	  echo; echo "![frame](plots/frame_tt.png)"; echo; \
	  echo "The whole channel as drawn (layout/karis_channel.tcl):"; \
	  echo; echo "![layout](plots/channel_layout.png)"; } > build/doc/curves.md
	tclsh tcl/doc_tables.tcl splice doc/datasheet.md results build/doc/results.md
	tclsh tcl/doc_tables.tcl splice doc/datasheet.md areas build/doc/areas.md
	tclsh tcl/doc_tables.tcl splice doc/datasheet.md curves build/doc/curves.md
	tclsh tcl/doc_tables.tcl splice README.md results build/doc/results.md
	tclsh tcl/doc_tables.tcl splice README.md areas build/doc/areas.md

# BENCHES AT THE CROSSINGS
# A bench at the twelve crossings of 1.62 and 1.98 V with -20 and 105 C on each process,
# passives following the process. Too long for CI; the tables are in doc/crossings.md.
# linearity-crossings runs the linearity bench (0 to 100% of full scale), extremes-crossings
# the extremes frame (lanes at 0, 115, 50 and 100% of narrow full scale).
CROSSINGS := --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-20,105 --samples 0 -j 8

# $(1) bench, $(2) output name, $(3) figure every crossing must print, $(4) more options
define crossings_run
	@mkdir -p build/crossings
	signoff sim signoff/karis.toml $(1) $(CROSSINGS) $(4) --out build/crossings/$(2) > build/crossings/$(2).log 2>&1 || true
	@grep '^$(1) .*$(3)=' build/crossings/$(2).log
	@test $$(grep -c '^$(1) .*$(3)=' build/crossings/$(2).log) -eq 12 || { echo "$(2)-crossings: not every crossing gave $(3)"; exit 1; }
endef

.PHONY: linearity-crossings extremes-crossings
linearity-crossings: all
	$(call crossings_run,linearity,linearity,inl_pct,)

extremes-crossings: all
	$(call crossings_run,frame,extremes,zero_out_pct,--at extremes=1)

# RELTOL CONVERGENCE
# The chain benches at tt with reltol 1e-4 beside the default 1e-3 (spread on its first two
# mismatch samples, wide range). Run with make -j to have the benches side by side.
RELTOL_BENCHES := frame linearity spread settling
RELTOL_RUNS := $(foreach bench,$(RELTOL_BENCHES),build/reltol/default_$(bench).txt build/reltol/tight_$(bench).txt)

reltol: $(RELTOL_RUNS)
	@for bench in $(RELTOL_BENCHES); do echo "== $$bench, reltol 1e-3 then 1e-4"; \
	  grep '^row' build/reltol/default_$$bench.txt build/reltol/tight_$$bench.txt; done

build/reltol/karis_reltol.toml: signoff/karis.toml
	@mkdir -p build/reltol
	sed -e '/^\[library\]/i [spice]\noptions = "reltol=1e-4"\n' $< > $@

RELTOL_ARGS = --corner tt $(if $(filter spread,$*),--samples 2 --at wide=1 -j 3,--samples 0 -j 1)

build/reltol/default_%.txt: all
	@mkdir -p build/reltol
	signoff sim signoff/karis.toml $* $(RELTOL_ARGS) --out build/reltol/default_$* > $@ 2>&1 || { cat $@; exit 1; }

build/reltol/tight_%.txt: all build/reltol/karis_reltol.toml
	signoff sim build/reltol/karis_reltol.toml $* $(RELTOL_ARGS) --out build/reltol/tight_$* > $@ 2>&1 || { cat $@; exit 1; }

# SCHEMATIC COMPARISON
# Each sheet's netlist against the one made from revision OLD, in Netgen: once with the kit's
# setup, and once keeping every property without parallel merging, because the kit's setup
# ignores nf, mult and the junction areas. The port order must match too, since the channel
# instantiates the leaves by position.
OLD ?= HEAD
SCH_COMPARE := build/sch/compare
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

.PHONY: schematic-compare
schematic-compare: netlist
	rm -rf $(SCH_COMPARE)
	mkdir -p $(SCH_COMPARE)/old/xschem $(SCH_COMPARE)/home/.xschem
	git show $(OLD):xschem/xschemrc > $(SCH_COMPARE)/old/xschem/xschemrc
	printf 'property default\nproperty parallel none\n' > $(SCH_COMPARE)/strict_setup.tcl
	@echo "== sheets of $(OLD) ($$(git rev-parse --short $(OLD))) against the work tree"; status=0; \
	for cell in $(CELLS); do \
	  work=$(SCH_COMPARE)/$$cell; \
	  git show $(OLD):xschem/$$cell.sch > $(SCH_COMPARE)/old/xschem/$$cell.sch || exit 1; \
	  HOME=$(abspath $(SCH_COMPARE)/home) xschem --rcfile $(SCH_COMPARE)/old/xschem/xschemrc -n -s -q -x \
	    --tcl 'set undo_type memory' -o $(abspath $(SCH_COMPARE)/old) -N $$cell.spice \
	    $(SCH_COMPARE)/old/xschem/$$cell.sch > $$work.xschem.log 2>&1 || { cat $$work.xschem.log; exit 1; }; \
	  sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' $(SCH_COMPARE)/old/$$cell.spice > $$work.old.spice; \
	  sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' build/xschem/$$cell.spice > $$work.new.spice; \
	  netgen -batch lvs "$$work.old.spice $$cell" "$$work.new.spice $$cell" $(NETGEN_SETUP) $$work.kit.out > $$work.kit.log 2>&1; \
	  netgen -batch lvs "$$work.old.spice $$cell" "$$work.new.spice $$cell" $(SCH_COMPARE)/strict_setup.tcl $$work.strict.out > $$work.strict.log 2>&1; \
	  mismatch=""; \
	  [ "$$(grep '^\.subckt ' $$work.old.spice)" = "$$(grep '^\.subckt ' $$work.new.spice)" ] || mismatch="$$mismatch, port order differs"; \
	  for setup in kit strict; do \
	    grep -q 'Final result: Circuits match uniquely' $$work.$$setup.out 2>/dev/null || mismatch="$$mismatch, no unique match ($$setup setup)"; \
	    ! grep -q 'Property errors were found' $$work.$$setup.out 2>/dev/null || mismatch="$$mismatch, property errors ($$setup setup)"; \
	  done; \
	  echo "$$cell: $$(grep -c '^[XxMmRrCc]' $$work.new.spice) devices$${mismatch:-, unique match with no property errors in both setups}"; \
	  [ -z "$$mismatch" ] || status=1; \
	done; exit $$status

# MODEL RECORDS
# Too long for CI. The model bench fits the model's parameters from block runs at each corner,
# and for each mismatch sample at tt, without its whole-channel run; tcl/model_records.tcl
# then runs the model alone and writes the tables in doc/model/, naming these run folders.
# signoff sim exits non-zero here because model_agreement has no figure without the
# transistors, so each fit is checked by its parameter file instead.
.PHONY: model-records model-linearity model-transfer model-spread
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_SEEDS ?= 16
MODEL_RECORDS := build/model/records
MODEL_FITS := $(MODEL_CORNERS:%=$(MODEL_RECORDS)/fit_%)

model-records: model-linearity model-transfer model-spread

$(MODEL_RECORDS)/fit_%/done: | all
	@mkdir -p $(MODEL_RECORDS)
	signoff sim signoff/karis.toml model --corner $* --samples 0 --at transistors=0 -j 1 \
	  --out $(MODEL_RECORDS)/fit_$* > $(MODEL_RECORDS)/fit_$*.log 2>&1 || true
	ls $(MODEL_RECORDS)/fit_$*/spec/model/*/model.params > /dev/null || { cat $(MODEL_RECORDS)/fit_$*.log; exit 1; }
	touch $@

model-linearity: $(MODEL_FITS:%=%/done)
	tclsh tcl/model_records.tcl linearity doc/model model-linearity $(MODEL_FITS)

model-transfer: $(MODEL_FITS:%=%/done)
	tclsh tcl/model_records.tcl transfer doc/model model-transfer $(MODEL_FITS)

$(MODEL_RECORDS)/spread/done: | all
	@mkdir -p $(MODEL_RECORDS)
	signoff sim signoff/karis.toml model --corner tt --samples $(MODEL_SEEDS) --at transistors=0 -j 2 \
	  --out $(MODEL_RECORDS)/spread > $(MODEL_RECORDS)/spread.log 2>&1 || true
	[ $$(ls $(MODEL_RECORDS)/spread/spec/model/*_sample_*/model.params | wc -l) -eq $(MODEL_SEEDS) ] || { cat $(MODEL_RECORDS)/spread.log; exit 1; }
	touch $@

model-spread: $(MODEL_RECORDS)/spread/done
	tclsh tcl/model_records.tcl spread doc/model model-spread $(MODEL_RECORDS)/spread
