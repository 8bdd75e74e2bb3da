# qclk build

KIT_NETLIST := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.sp
KIT_CELLS := INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx3_ASAP7_75t_R INVx4_ASAP7_75t_R BUFx2_ASAP7_75t_R \
	DFFASRHQNx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R AND2x2_ASAP7_75t_R OR2x2_ASAP7_75t_R NAND2xp5_ASAP7_75t_R \
	NOR2xp33_ASAP7_75t_R XOR2x1_ASAP7_75t_R XNOR2x1_ASAP7_75t_R TIEHIx1_ASAP7_75t_R TIELOx1_ASAP7_75t_R
SCHEMATICS := $(wildcard design/*.sch)
NETLISTS := $(patsubst design/%.sch,build/%.spice,$(SCHEMATICS))
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschemrc

.PHONY: all netlists symbols deps test check clean loop loop-250 plots model monitor monitor-one views crossings seeds release power flow ctrl-layout
all: netlists model

# behavioural loop: Verilog-A under OpenVAF, the controller's co-simulation image under Icarus
model: build/qclk_osc.osdi build/qclk_lpf.osdi build/logic/qclk_ctrl_cosim.vvp

build/qclk_%.osdi: model/%.va
	@mkdir -p build
	openvaf $< -o $@

symbols: build/sym/.done

build/sym/.done: design/sym/kit_symbol.py
	python3 design/sym/kit_symbol.py $(KIT_NETLIST) build/sym $(KIT_CELLS)
	touch $@

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/%.spice: design/%.sch build/sym/.done xschemrc
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# a drawing of each leaf, from xschem's SVG through rsvg-convert (Debian's librsvg2-bin);
# qclk/views.py gives the area, texts included, that xschem's own fit cuts off
VIEWS := $(patsubst design/%.sch,build/views/%.png,$(SCHEMATICS))
views: $(VIEWS)

build/views/%.png: design/%.sch build/sym/.done xschemrc qclk/views.py
	@mkdir -p build/views $(HOME)/.xschem
	xschem -q -x -z --rcfile xschemrc \
	  --command "xschem print svg build/views/$*.svg $$(python3 -m qclk.views $<); exit" $<
	@test -s build/views/$*.svg || { echo "views: xschem wrote no drawing of $*"; exit 1; }
	rsvg-convert -b white -o $@ build/views/$*.svg

# Python packages that the benches and tests import
deps: build/.deps

build/.deps:
	@mkdir -p build
	python3 -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
	  python3 -m pip install -q --disable-pip-version-check numpy scipy matplotlib pytest
	touch $@

test: netlists deps model
	python3 -m pytest -q qclk/tests

# pytest, then every sign-off configuration whole
check: netlists deps model
	python3 -m pytest -q qclk/tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

loop: netlists deps
	signoff sim signoff/qclk.toml loop --corner tt

# the monitor bench alone at tt and its twin
monitor: netlists deps logic-compile
	signoff sim signoff/qclk.toml monitor --corner tt

# the nominal die alone at its three skews
monitor-one: netlists deps logic-compile
	QCLK_MONITOR_SEEDS=0 signoff sim signoff/qclk.toml monitor --corner tt

# the whole IP in lock at tt and its doubled-load twin (the top level on transistors, the logic
# synthesised, simulated at gate level and read by OpenSTA)
power: netlists deps
	signoff sim signoff/qclk.toml power --corner tt

# the same loop with a 250 MHz reference (4 GHz), outside CI
loop-250: netlists deps
	QCLK_FREF=250e6 signoff sim signoff/qclk.toml loop --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.md
crossings: netlists deps model
	python3 benches/crossings.py

# the dies and monitor benches over 30 seeds at the three corners, outside CI; writes doc/seeds.md
SEEDS_RUN := build/signoff/qclk.sim.dies+monitor
seeds: netlists deps model logic-compile
	signoff sim signoff/qclk.toml dies monitor --corner tt,ss_hot,ff_cold --at mismatch_seeds=30
	python3 benches/seeds.py $(SEEDS_RUN) --label "$(or $(SEEDS_LABEL),run of make seeds in $(SEEDS_RUN))"

# the release bars: nothing may be open
release: netlists deps model
	signoff run signoff/qclk.toml --release

# every plot and the README's results table, from a sign-off run's folder
RUN ?= build/signoff/qclk
# the corners' own folders, not their doubled-load twins (CORNER_cwire_3e-16)
CORNERS := tt ss_hot ff_cold
LABEL ?= sign-off run in $(RUN)
plots: deps
	python3 benches/plot_runs.py --label "$(LABEL)" \
	  --tuning $(foreach c,$(CORNERS),$(wildcard $(RUN)/spec/model/$(c)/tuning.csv)) \
	  --loop $(foreach c,$(CORNERS),$(wildcard $(RUN)/spec/loop/$(c)/closed_loop.csv))
	python3 benches/plot_isf.py $(RUN)/spec/noise/tt/isf.csv
	python3 benches/plot_noise.py $(RUN)/spec/noise/ss_hot/phase_noise.csv \
	  --wires $(RUN)/spec/noise/ss_hot_cwire_3e-16/phase_noise.csv
	python3 benches/plot_model.py $(wildcard $(RUN)/spec/model_ramp/tt/lock_*.dat) --out doc/plots/model_lock.png \
	  --label "$(LABEL), tt"
	python3 benches/plot_mismatch.py --label "$(LABEL)" \
	  --spacing $(foreach corner,tt ss_hot ff_cold,$(corner)=$(RUN)/spec/dies/$(corner)/dies.csv) \
	  --tie nominal=$(RUN)/spec/dies/tt/tie_nominal.csv
	python3 benches/results.py $(RUN) --label "$(LABEL)"
	python3 benches/wire_loads.py $(RUN) --label "$(LABEL)"
	$(MAKE) ctrl-layout LABEL="$(LABEL)"
	python3 benches/datasheet.py $(RUN) --label "$(LABEL)"

clean:
	rm -rf build

# Controller: the kit's stock ORFS flow (flow/config.mk), all under build/flow;
# the flow bench (benches/flow.py) runs the same from an emptied build/flow
FLOW_HOME ?= /opt/orfs/flow
FLOW_GDS := build/flow/results/asap7/qclk_ctrl/base/6_final.gds
# the interpreter with the klayout module
PYTHON_EXE ?= /opt/eda/bin/python

flow:
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk

# the routed layout's drawing from the flow's final GDS
ctrl-layout:
	@test -f $(FLOW_GDS) || { echo "ctrl-layout: no $(FLOW_GDS); run make flow or the flow bench"; exit 1; }
	@mkdir -p build/plots
	$(PYTHON_EXE) benches/plot_layout.py render $(FLOW_GDS) build/plots/ctrl_layout_raw.png
	python3 benches/plot_layout.py caption build/plots/ctrl_layout_raw.png doc/plots/ctrl_layout.png --label "$(LABEL)"

# Controller: Icarus benches, the co-simulation image and a synthesis check
RTL := $(shell cat rtl/qclk_ctrl.f)
IVERILOG := iverilog -g2012

.PHONY: logic-compile logic-bench cosim-smoke logic-synth

logic-compile: build/logic/qclk_ctrl_cosim.vvp build/logic/bist_replay.vvp

build/logic/qclk_ctrl_cosim.vvp: $(RTL) rtl/qclk_ctrl_cosim.sv
	@mkdir -p build/logic
	$(IVERILOG) -o $@ $(RTL) rtl/qclk_ctrl_cosim.sv

# the BIST run on given readings, for the monitor bench
build/logic/bist_replay.vvp: $(RTL) tb/tb_bist_replay.sv
	@mkdir -p build/logic
	$(IVERILOG) -Wall -Wno-timescale -o $@ $(RTL) tb/tb_bist_replay.sv

# both Icarus benches, as signoff runs them
logic-bench:
	python3 benches/logic.py

# the controller under ngspice d_cosim, a smoke test
cosim-smoke: build/logic/qclk_ctrl_cosim.vvp
	cd build/logic && ngspice -b ../../tb/cosim_smoke.sp > cosim_smoke.log 2>&1
	@grep -q "cosim_smoke = pass" build/logic/cosim_smoke.log || { tail -n 20 build/logic/cosim_smoke.log; exit 1; }
	@echo "cosim_smoke = pass"

# generic synthesis: fails on any latch
logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang $(RTL) --top qclk_ctrl; synth -top qclk_ctrl; check -assert; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_* t:\$$_DLATCHSR_* t:\$$sr; tee -o build/logic/synth_stat.txt stat"
	@grep -E "cells$$|Number of cells" build/logic/synth_stat.txt | tail -n 1
