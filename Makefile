# nyaqc: gated SPAD quench channel on IHP SG13G2.  `make help` lists the targets.
SHELL := /bin/bash
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build
CONFIG := signoff/nyaqc.toml

RTL := rtl/nyaqc_gatectl.sv
COSIM_TOP := rtl/nyaqc_gatectl_cosim.sv
TB := tests/gatectl/nyaqc_gatectl_tb.sv

# make sim: CORNER (tt, ss, ff, or a corner's full name) and TEMP (-40 or 125 at ss and ff)
# name one corner of signoff/nyaqc.limits.toml.
CORNER ?= tt
TEMP ?=
# TEMP names a temperature here, but make exports command-line variables to its recipes, and
# Icarus (iverilog) takes TEMP from the environment as its temporary folder ("Error opening
# temporary file -40/..."; review R3-6). Keep it out of every tool's environment.
unexport TEMP
SIM_CORNER = $(strip $(if $(filter tt,$(CORNER)),$(if $(filter-out 27,$(TEMP)),bad,tt),\
  $(if $(filter ss ff,$(CORNER)),$(if $(filter -40,$(TEMP)),$(CORNER)_cold,$(if $(filter 125,$(TEMP)),$(CORNER)_hot,bad)),\
  $(if $(filter tt ss_cold ss_hot ff_cold ff_hot,$(CORNER)),$(if $(TEMP),bad,$(CORNER)),bad))))

.PHONY: help rtl gatectl-tb sim sim-corner test pytest signoff layout layout-gds layout-png flow model rate

MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

help:
	@echo "make sim CORNER=tt            the whole channel on transistors with a 10 MHz photon train and"
	@echo "                              the gate controller; prints counted against expected, dead time"
	@echo "make sim CORNER=ss TEMP=-40   the same at the slow, cold corner (ss|ff with TEMP=-40|125)"
	@echo "make test                     unit tests, gate-controller testbench, every block's layout GDS and"
	@echo "                              the channel's, the sign-off run of signoff/nyaqc.toml beside those of"
	@echo "                              core, holdoff, shifters and channel.toml, then signoff/pending and"
	@echo "                              every verdict (the README's test command)"
	@echo "make rtl                      compile the gate controller for d_cosim"
	@echo "make gatectl-tb               the gate controller's SystemVerilog testbench"
	@echo "make layout                   draw every block and the channel's top cell (Magic; resistors completed"
	@echo "                              by layout/fix_resistors.py), then signoff run of core, holdoff,"
	@echo "                              shifters and channel.toml: DRC, LVS, extraction, rows; reports in"
	@echo "                              build/signoff/NAME"
	@echo "make layout-png               redraw docs/nyaqc_core_layout.png from the drawn core"
	@echo "make layout-holdoff-png       redraw docs/nyaqc_holdoff_layout.png from the drawn hold-off"
	@echo "make layout-shifters          draw nyaqc_lsup and nyaqc_lsdown (layout/nyaqc_shifters.tcl), then"
	@echo "                              signoff run signoff/shifters.toml: DRC, LVS, extraction, delay rows"
	@echo "make layout-shifters-png      redraw docs/nyaqc_shifters_layout.png from the drawn shifters"
	@echo "make layout-channel           the channel's top cell: the four drawn blocks placed and wired"
	@echo "                              (layout/nyaqc_channel.tcl), then signoff run signoff/channel.toml:"
	@echo "                              DRC, LVS, extraction, the event rows on the whole extraction"
	@echo "make layout-channel-png       redraw docs/nyaqc_channel_layout.png from the channel's top cell"
	@echo "make flow                     the gate controller through the OpenROAD flow on ihp-sg13g2 (flow/,"
	@echo "                              2 cores) into build/flow, the kit's fill (6_final_filled.gds) and"
	@echo "                              the DRC with density rules on it, then its testbench on the final"
	@echo "                              netlist; prints slack per corner, DRC items, fill densities, cells,"
	@echo "                              netlist failures/checks"
	@echo "make model                    fit the channel model (model/nyaqc_channel.sv) at the five corners"
	@echo "                              from signoff sim runs of holdoff_blk, event and retrigger on"
	@echo "                              transistors; writes model/nyaqc_channel_params.csv"
	@echo "make drift                    the dead time under a 6.5 us photon train on the whole channel's"
	@echo "                              extraction and on the model, at tt, ss_cold and ff_hot: signoff run"
	@echo "                              signoff/drift.toml (about 10 minutes of three cores; not run by CI)"
	@echo "make rate                     counted and corrected rate against photon rate on the model"
	@echo "                              (seeded Poisson photons, tools/rate.py); prints rate_err_pct at"
	@echo "                              n_c T_D = 0.2, writes build/rate/curve.csv"
	@echo "make datasheet RUN=\"TEXT\"     redraw the datasheet's curves (docs/nyaqc_*.png) and its table of"
	@echo "                              results (docs/datasheet.md) from the sign-off run in build/signoff/nyaqc"
	@echo "                              (RUNDIR=... for another); TEXT names that run (e.g. \"CI run 5, commit"
	@echo "                              13642cf\"); the rate curve needs build/rate/curve.csv (make rate)"

rtl: $(BUILD)/rtl/nyaqc_gatectl_cosim.vvp

$(BUILD)/rtl/nyaqc_gatectl_cosim.vvp: $(RTL) $(COSIM_TOP)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL) $(COSIM_TOP)

$(BUILD)/rtl/nyaqc_gatectl_tb.vvp: $(RTL) $(TB)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL) $(TB)

gatectl-tb: $(BUILD)/rtl/nyaqc_gatectl_tb.vvp
	@$(VVP) -n $<

sim-corner:
	@if [ "$(SIM_CORNER)" = bad ]; then \
	  echo "make sim: no corner CORNER=$(CORNER) TEMP=$(TEMP); use CORNER=tt, or CORNER=ss|ff with TEMP=-40|125" >&2; exit 2; fi

sim: sim-corner rtl layout-channel-gds
	@mkdir -p $(BUILD); rc=0; signoff sim $(CONFIG) channel --corner $(SIM_CORNER) --samples 0 \
	  > $(BUILD)/sim_$(SIM_CORNER).log 2>&1 || rc=$$?; \
	  post=$(BUILD)/signoff/nyaqc.sim.channel/spec/channel/$(SIM_CORNER)/post.log; \
	  echo "channel at $(SIM_CORNER) (signoff sim; log $(BUILD)/sim_$(SIM_CORNER).log):"; \
	  if [ -f $$post ]; then grep -v '^dead_ns = ' $$post; else tail -n 5 $(BUILD)/sim_$(SIM_CORNER).log; fi; \
	  grep -q '^channel $(SIM_CORNER): ' $(BUILD)/sim_$(SIM_CORNER).log || rc=1; exit $$rc

pytest:
	@$(PYTHON) -c 'import pytest, klayout.db, matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pytest -q tests

signoff: rtl layout-channel-gds
	signoff run $(CONFIG)

# The sign-off runs simulate the drawn channel's extraction (and each block's own configuration
# its block's): every GDS is built first. signoff/nyaqc.toml runs beside the four kind-analog
# configurations (core, holdoff, shifters, channel; one after another), so that their runs fill
# the cores that the channel's longest benches leave idle. Every verdict is printed last; the
# test fails if any run fails.
ANALOG := core holdoff shifters channel
test: rtl pytest gatectl-tb layout-channel-gds
	@{ signoff run $(CONFIG) > $(BUILD)/signoff_nyaqc.log 2>&1; echo $$? > $(BUILD)/signoff_nyaqc.rc; } & \
	  for c in $(ANALOG); do \
	    { signoff run signoff/$$c.toml 2>&1; echo $$? > $(BUILD)/signoff_$$c.rc; } | tee $(BUILD)/signoff_$$c.log; \
	  done; \
	  wait; cat $(BUILD)/signoff_nyaqc.log; \
	  echo "---- signoff/pending: what is not met or not built yet ----"; cat signoff/pending; \
	  rc=0; for c in nyaqc $(ANALOG); do \
	    echo "signoff/$$c.toml: $$(tail -n 1 $(BUILD)/signoff_$$c.log)"; \
	    [ "$$(cat $(BUILD)/signoff_$$c.rc)" = 0 ] || rc=1; \
	  done; exit $$rc

# $(call draw_fixed,CELL,LOG,SUMMARY,TARGET): Magic draws layout/CELL.tcl into
# build/layout/CELL.gds (its log build/layout/LOG), make prints the log's summary lines (those that
# start with CELL or one of SUMMARY's words), and the KLayout step layout/fix_resistors.py
# completes the resistors into build/layout/CELL_fixed.gds. TARGET names the make target in the
# error that a missing GDS gives.
define draw_fixed
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/$(1).gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$(1).tcl > $(BUILD)/layout/$(2) 2>&1 \
	  || { tail -n 20 $(BUILD)/layout/$(2); exit 1; }
	@grep -E '^($(1)|$(3))' $(BUILD)/layout/$(2)
	@test -s $(BUILD)/layout/$(1).gds || { echo "make $(4): Magic wrote no GDS (see $(BUILD)/layout/$(2))" >&2; exit 1; }
	$(PYTHON_EXE) layout/fix_resistors.py $(BUILD)/layout/$(1).gds $(BUILD)/layout/$(1)_fixed.gds
endef

# The drawn core: build/layout/nyaqc_core_fixed.gds, which signoff/core.toml reads.
layout-gds:
	$(call draw_fixed,nyaqc_core,magic.log,group|rings|strap|riser|shared,layout)

layout: layout-channel-gds
	@rc=0; for c in $(ANALOG); do signoff run signoff/$$c.toml || rc=1; done; \
	  echo "reports: build/signoff/{core,holdoff,shifters,channel} (report.json; drc/ for KLayout's DRC, netlists/ the extractions); layouts in build/layout"; \
	  exit $$rc

layout-png: layout-gds
	$(PYTHON) layout/plot_layout.py $(BUILD)/layout/nyaqc_core_fixed.gds docs/nyaqc_core_layout.png

# ---- the gate controller through the OpenROAD flow (ORFS at $(FLOW_HOME)) ----
# A fresh run each time into build/flow: one make job (ORFS's Makefile has no rule for the
# 2_1_floorplan.sdc that its floorplan step writes, so a parallel make stops there; see
# docs/failures.md), each tool on 2 threads (NUM_CORES). Then the controller's testbench on the RTL and on
# the flow's final netlist with the kit's cell models, then flow/report.py prints the figures
# that the flow command bench of signoff/nyaqc.toml judges. ORFS runs as its own make, so none
# of this Makefile's variables reach it.
FLOW_WORK := $(BUILD)/flow
FLOW_RESULTS = $(FLOW_WORK)/results/ihp-sg13g2/nyaqc_gatectl/base
FLOW_REPORTS = $(FLOW_WORK)/reports/ihp-sg13g2/nyaqc_gatectl/base
STDCELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
# The kit's fill script and the flow's DRC deck (the platform's KLAYOUT_DRC_FILE). After ORFS's
# own metal fill, flow/fill.py frames the final GDS with its outline as EdgeSeal (the kit's fill
# macros fill only inside a seal ring), the filler adds Activ/GatPoly, Metal1-5 and TopMetal
# fill, the frame comes out, and the deck, density rules on, judges the filled GDS
# (6_final_filled.gds, 6_drc_filled.lyrdb). KLayout runs on one thread.
KLAYOUT ?= klayout
FILLER = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py
FLOW_DRC_DECK = $(FLOW_HOME)/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc

flow:
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make flow: no OpenROAD flow at FLOW_HOME='$(FLOW_HOME)'" >&2; exit 1; }
	@test -f "$(STDCELL_VERILOG)/sg13g2_stdcell.v" || { echo "make flow: no cell models under $(STDCELL_VERILOG)" >&2; exit 1; }
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@start=$$(date +%s); \
	  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES make -C $(FLOW_HOME) NUM_CORES=2 \
	    DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) \
	    FILL_CONFIG=$(abspath flow/fill.json) finish drc \
	    > $(FLOW_WORK)/flow.log 2>&1 || { tail -n 30 $(FLOW_WORK)/flow.log; echo "make flow: the flow failed (log $(FLOW_WORK)/flow.log)" >&2; exit 1; }; \
	  echo "flow: finish and drc in $$(( $$(date +%s) - start )) s, tools on 2 threads (log $(FLOW_WORK)/flow.log)"
	@test -f "$(FILLER)" || { echo "make flow: no fill script $(FILLER)" >&2; exit 1; }
	@$(PYTHON_EXE) flow/fill.py frame $(FLOW_RESULTS)/6_final.gds $(FLOW_WORK)/fill_framed.gds
	@start=$$(date +%s); \
	  PDK=ihp-sg13g2 $(KLAYOUT) -n sg13g2 -zz -r $(FILLER) -rd output_file=$(abspath $(FLOW_WORK)/fill_filled.gds) \
	    $(FLOW_WORK)/fill_framed.gds > $(FLOW_WORK)/fill.log 2>&1 && test -s $(FLOW_WORK)/fill_filled.gds \
	    || { tail -n 20 $(FLOW_WORK)/fill.log; echo "make flow: the kit's fill failed (log $(FLOW_WORK)/fill.log)" >&2; exit 1; }; \
	  echo "flow: the kit's fill in $$(( $$(date +%s) - start )) s (log $(FLOW_WORK)/fill.log)"
	@$(PYTHON_EXE) flow/fill.py unframe $(FLOW_WORK)/fill_filled.gds $(FLOW_RESULTS)/6_final_filled.gds
	@rm -f $(FLOW_REPORTS)/6_drc_filled.lyrdb; \
	  $(KLAYOUT) -b -r $(FLOW_DRC_DECK) -rd in_gds=$(abspath $(FLOW_RESULTS)/6_final_filled.gds) \
	    -rd report_file=$(abspath $(FLOW_REPORTS)/6_drc_filled.lyrdb) -rd threads=1 \
	    > $(FLOW_WORK)/drc_filled.log 2>&1 || { tail -n 20 $(FLOW_WORK)/drc_filled.log; echo "make flow: the DRC of the filled GDS failed" >&2; exit 1; }
	@$(PYTHON_EXE) flow/fill.py density $(FLOW_RESULTS)/6_final_filled.gds
	$(IVERILOG) -g2012 -o $(FLOW_WORK)/rtl_tb.vvp $(RTL) $(TB)
	$(VVP) -n $(FLOW_WORK)/rtl_tb.vvp > $(FLOW_WORK)/rtl_tb.log 2>&1 || true
	@# Zero-delay gate level: -gno-specify (Icarus's default, stated) leaves the models' specify blocks
	@# out; timing is the flow's STA above. Icarus says "sorry" once for each of the models' ifnone edge
	@# paths (a note, not an error); a compile error prints the log without those lines.
	$(IVERILOG) -g2012 -gno-specify -DNETLIST -o $(FLOW_WORK)/netlist_tb.vvp \
	  $(STDCELL_VERILOG)/sg13g2_udp.v $(STDCELL_VERILOG)/sg13g2_stdcell.v $(FLOW_RESULTS)/6_final.v $(TB) \
	  > $(FLOW_WORK)/netlist_tb_compile.log 2>&1 || { grep -v 'sorry: ifnone' $(FLOW_WORK)/netlist_tb_compile.log; exit 1; }
	$(VVP) -n $(FLOW_WORK)/netlist_tb.vvp > $(FLOW_WORK)/netlist_tb.log 2>&1 || true
	@grep '^FAIL' $(FLOW_WORK)/netlist_tb.log | head -n 20 || true
	@$(PYTHON) flow/report.py $(FLOW_WORK) $(FLOW_WORK)/rtl_tb.log $(FLOW_WORK)/netlist_tb.log

# The channel model's parameters, fitted per corner from transistor runs of the block benches
# (which simulate the drawn core: its GDS is built first).
model: layout-channel-gds
	$(PYTHON) tools/fit_model.py

# The dead time under a long photon train (issue 21): the whole channel's extraction and the model
# at each corner of signoff/drift.toml. Not part of make test: a corner is ~10 minutes of one core.
.PHONY: drift
drift: layout-channel-gds
	signoff run signoff/drift.toml

# Rate correction on the model: seeded Poisson photons, tools/rate.py, build/rate/curve.csv.
rate:
	@$(PYTHON) bench/rate_sweep.py

# The datasheet's curves and table of results, from the sign-off run in RUNDIR: the script
# reads its values, waveforms and the channel's GDS, and simulates nothing. RUN names the run (every
# plot and the table carry it). Without RATE_CURVE (make rate) the rate plot says 'not built'.
# The layout plot reads RUNDIR/cells/nyaqc_channel/flat.gds, the GDS as the run extracted it; GDS=...
# names another.
RUN ?=
RUNDIR ?= $(BUILD)/signoff/nyaqc
RATE_CURVE ?= $(BUILD)/rate/curve.csv
.PHONY: datasheet
datasheet:
	@if [ -z "$(strip $(RUN))" ]; then \
	  echo "make datasheet: name the sign-off run, e.g. make datasheet RUN=\"CI run 5, commit 13642cf\"" >&2; exit 2; fi
	@$(PYTHON) -c 'import matplotlib, klayout.lay' 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) tools/plot_datasheet.py $(RUNDIR) docs "$(RUN)" --rate $(RATE_CURVE) $(if $(GDS),--gds $(GDS))
	$(PYTHON) docs/gen_results_table.py $(RUNDIR)/spec "$(RUN)" --into docs/datasheet.md

# The drawn hold-off: build/layout/nyaqc_holdoff_fixed.gds, which signoff/holdoff.toml reads.
.PHONY: layout-holdoff
layout-holdoff:
	$(call draw_fixed,nyaqc_holdoff,magic_holdoff.log,group|array|riser|shared,layout-holdoff)

# docs/nyaqc_holdoff_layout.png: the drawn hold-off, by layout/plot_layout.py.
.PHONY: layout-holdoff-png
layout-holdoff-png: layout-holdoff
	$(PYTHON) layout/plot_layout.py $(BUILD)/layout/nyaqc_holdoff_fixed.gds docs/nyaqc_holdoff_layout.png

# The level shifters drawn: Magic writes build/layout/nyaqc_lsup.gds and nyaqc_lsdown.gds
# (layout/nyaqc_shifters.tcl, one cell a run), then signoff/shifters.toml judges them: DRC, LVS,
# extraction and the shifters' delays on the extracted cells (shifters_blk at five corners).
# A prerequisite of nothing else: the channel's benches still simulate the shifters' schematics.
.PHONY: layout-shifters layout-shifters-gds
layout-shifters-gds:
	@mkdir -p $(BUILD)/layout
	@for c in nyaqc_lsup nyaqc_lsdown; do \
	  rm -f $(BUILD)/layout/$$c.gds; \
	  CELL=$$c $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/nyaqc_shifters.tcl > $(BUILD)/layout/$$c.log 2>&1 \
	    || { tail -n 20 $(BUILD)/layout/$$c.log; exit 1; }; \
	  grep -E "^($$c|group)" $(BUILD)/layout/$$c.log; \
	  test -s $(BUILD)/layout/$$c.gds || { echo "make layout-shifters: Magic wrote no $$c.gds (see $(BUILD)/layout/$$c.log)" >&2; exit 1; }; \
	done

# layout-shifters, layout-channel: signoff run signoff/NAME.toml on the cells just drawn, then
# where its reports and the layouts are.
LAYOUTS_shifters = layouts build/layout/nyaqc_lsup.gds, nyaqc_lsdown.gds
LAYOUTS_channel = layout build/layout/nyaqc_channel.gds
layout-shifters layout-channel: layout-%: layout-%-gds
	@rc=0; signoff run signoff/$*.toml || rc=$$?; \
	  echo "reports: build/signoff/$* (report.json; drc/, cells/); $(LAYOUTS_$*)"; \
	  exit $$rc

# docs/nyaqc_shifters_layout.png: both shifters side by side (lsup left, lsdown right), one GDS
# put together in build/layout, drawn by layout/plot_layout.py (with $(PYTHON): it needs PIL).
.PHONY: layout-shifters-png
layout-shifters-png: layout-shifters-gds
	$(PYTHON_EXE) -c 'import klayout.db as db; o = db.Layout(); o.dbu = 0.001; top = o.create_cell("nyaqc_shifters"); \
	  x = 0; \
	  exec("for c in (\"nyaqc_lsup\", \"nyaqc_lsdown\"):\n l = db.Layout(); l.read(\"$(BUILD)/layout/\" + c + \".gds\"); t = l.top_cell(); n = o.create_cell(c); n.copy_tree(t); b = n.bbox(); top.insert(db.CellInstArray(n.cell_index(), db.Trans(x - b.left, -b.bottom))); x += b.width() + 5000"); \
	  o.write("$(BUILD)/layout/nyaqc_shifters.gds")'
	$(PYTHON) layout/plot_layout.py $(BUILD)/layout/nyaqc_shifters.gds docs/nyaqc_shifters_layout.png

# The channel's top cell: the four drawn blocks placed and wired by hand (layout/nyaqc_channel.tcl)
# into build/layout/nyaqc_channel.gds, then signoff run signoff/channel.toml: DRC, LVS and
# extraction of the whole channel, and the quench delay on that extraction (event bench).
.PHONY: layout-channel layout-channel-gds
layout-channel-gds: layout-gds layout-holdoff layout-shifters-gds
	rm -f $(BUILD)/layout/nyaqc_channel.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/nyaqc_channel.tcl > $(BUILD)/layout/magic_channel.log 2>&1 \
	  || { tail -n 20 $(BUILD)/layout/magic_channel.log; exit 1; }
	@grep -E '^nyaqc_channel' $(BUILD)/layout/magic_channel.log
	@test -s $(BUILD)/layout/nyaqc_channel.gds || { echo "make layout-channel: Magic wrote no GDS (see $(BUILD)/layout/magic_channel.log)" >&2; exit 1; }

# docs/nyaqc_channel_layout.png: the channel's top cell, drawn by layout/plot_layout.py.
.PHONY: layout-channel-png
layout-channel-png: layout-channel-gds
	$(PYTHON) layout/plot_layout.py $(BUILD)/layout/nyaqc_channel.gds docs/nyaqc_channel_layout.png
