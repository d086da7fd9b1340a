# Pacmix: one target an activity. Everything built lands in build/.
SHELL := bash
VENV  := build/venv
PY    := $(VENV)/bin/python
# signoff's post lines call python3: the venv's, ahead of the machine's
export PATH := $(abspath $(VENV))/bin:$(PATH)
XSCHEM_RC := xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlists/%.spice)
# The kit's cell models for Icarus (functional view): the decoder places its CODE gates by hand.
HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: all netlists stimuli sim tt test clean decoder-sim venv layout fixtures extracted model decoder decoder-flow datasheet decoder-check codelimits
all: netlists stimuli fixtures layout extracted model decoder codelimits

# Python with numpy, scipy, matplotlib and pytest, from the machine's python3.
venv: $(VENV)/.done
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy scipy matplotlib pytest
	@touch $@

# xschem writes its top cell as a commented **.subckt, which signoff reads. It writes no parameters
# there, so a leaf that takes one (pacmix_cell: k, the LSB weight) states its default in a line
# '* default: k=16' of the schematic's text, and the rule appends it to the **.subckt line.
netlists: $(NETLISTS)
build/netlists/%.spice: xschem/%.sch $(XSCHEM_RC)
	@mkdir -p build/netlists "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' -o build/netlists $< > build/netlists/$*.log 2>&1
	@test -s $@ || { cat build/netlists/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	@defaults=$$(sed -n 's/.*\* default: \([^}"]*\).*/\1/p' $< | head -1); \
	  if [ -n "$$defaults" ]; then sed -i "s/^\*\*\.subckt $* .*/& $$defaults/" $@; fi

# The array's bench takes the LO driver, bias and loads as fixtures: their netlists with the top
# subcircuit uncommented, so that the array's configuration lists the array alone.
FIXTURES := $(addprefix build/fixtures/,pacmix_lodrv.spice pacmix_bias.spice pacmix_load.spice)
fixtures: $(FIXTURES)
build/fixtures/%.spice: build/netlists/%.spice
	@mkdir -p build/fixtures
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $< > $@

# The drawn unary array: GDS and .mag under build/layout/.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/pacmix_unary_array.gds
build/layout/pacmix_unary_array.gds: layout/pacmix_unary_array.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/pacmix_unary_array.tcl > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "magic wrote no GDS"; exit 1; }

# The channel's decks simulate the array from its extraction (signoff's own, capacitance only) with
# each device's fingers merged into one instance of one finger's width and m=N: Magic gives 856
# finger transistors, which made every channel deck several times slower.
extracted: build/extracted/pacmix_unary_array.merged.spice
build/extracted/pacmix_unary_array.merged.spice: build/layout/pacmix_unary_array.gds layout/merge_fingers.py build/netlists/pacmix_cell.spice
	signoff extract signoff/unary_array.toml pacmix_unary_array -D array_netlist=
	python3 layout/merge_fingers.py build/extracted/pacmix_unary_array.spice $@

# The real-number model under Verilator, for the model bench (pacmix/model.py). UNUSEDSIGNAL: the
# harness keeps every variant's output levels for a look in a waveform.
MODEL_SRC := model/pacmix_model.sv model/pacmix_model_tb.sv
model: build/model/pacmix_model
build/model/pacmix_model: $(MODEL_SRC)
	@mkdir -p build/model
	verilator --binary --timing -O3 -Wall -Wno-UNUSEDSIGNAL --top-module pacmix_model_tb -Mdir build/model/obj \
	  -o ../pacmix_model $(MODEL_SRC) > build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log; exit 1; }

# THE DECODER THROUGH THE FLOW
# ORFS on sky130hd in build/flow (flow/flow.sh), from the start whenever the RTL or the flow's files
# change: about 2.5 core-minutes. Then its final netlist without physical-only cells, the STA of the
# final design at tt and the flow's two corners (flow/report.tcl), and the decks' include of the pin
# limits and clock-to-output (build/decoder/timing.sp).
FLOW_SRC := rtl/pacmix_decoder.sv flow/flow.sh flow/config.mk flow/pacmix_decoder.sdc flow/post_cts.tcl flow/read_sdc.tcl flow/dont_touch.tcl
FLOW_RESULTS := build/flow/results/sky130hd/pacmix_decoder/base
decoder: build/decoder/pacmix_decoder.v build/decoder/timing.sp build/decoder/pacmix_decoder_cosim.so build/decoder/pacmix_decoder.spice
build/flow/.done: $(FLOW_SRC)
	rm -rf build/flow
	@mkdir -p build/flow
	flow/flow.sh > build/flow/flow.log 2>&1 || { tail -30 build/flow/flow.log; echo "the decoder's flow failed (build/flow/flow.log)"; exit 1; }
	@touch $@
build/decoder/pacmix_decoder.v: build/flow/.done pacmix/flow.py $(VENV)/.done
	@mkdir -p build/decoder
	$(PY) -m pacmix.flow netlist $(FLOW_RESULTS)/6_final.v $@
build/decoder/activity.tcl: pacmix/flow.py pacmix/record.py $(VENV)/.done
	@mkdir -p build/decoder
	$(PY) -m pacmix.flow activity $@
build/decoder/sta.rpt: build/flow/.done flow/report.tcl build/decoder/activity.tcl
	RESULTS=$(FLOW_RESULTS) ACTIVITY=build/decoder/activity.tcl REPORT=$@.part \
	  openroad -no_init -exit -threads 1 flow/report.tcl > build/decoder/sta.log 2>&1 \
	  || { tail -20 build/decoder/sta.log; echo "the decoder's STA failed (build/decoder/sta.log)"; exit 1; }
	mv $@.part $@
build/decoder/timing.sp: build/decoder/sta.rpt pacmix/flow.py
	$(PY) -m pacmix.flow timing $< $@

# The flow's figures for signoff's decoder_flow bench: slack, DRC and power, from its reports.
decoder-flow: decoder
	@$(PY) -m pacmix.flow figures

# The gate netlist for d_cosim in the channel's decks, on the kit's functional cell models, which have
# no delays (benches/decoder.sp gives the flow's clock-to-output). Verilator through ngspice's vlnggen:
# its shim runs in ngspice's own thread, where Icarus's runs in a thread of its own and hands over at
# every time step, which stalled under CI's parallel runs; the flop as its behaviour
# (tb/pacmix_cosim_dfrtp.v), since Verilator evaluates the kit's sequential UDP without non-blocking
# semantics (doc/failures.md).
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
build/decoder/pacmix_decoder_cosim.so: tb/pacmix_decoder_cosim.sv tb/pacmix_cosim_dfrtp.v build/decoder/pacmix_decoder.v
	rm -rf build/decoder/vl
	@mkdir -p build/decoder/vl
	cp tb/pacmix_decoder_cosim.sv build/decoder/vl/pacmix_decoder_cosim.v
	cd build/decoder/vl && ngspice -- $(VLNGGEN) -DFUNCTIONAL -DUNIT_DELAY= -DSKY130_FD_SC_HD__DFRTP_1_V \
	  -Wno-fatal -Wno-lint -Wno-style --top-module pacmix_decoder_cosim pacmix_decoder_cosim.v ../pacmix_decoder.v \
	  ../../../tb/pacmix_cosim_dfrtp.v $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v < /dev/null > build.log 2>&1
	@test -s build/decoder/vl/pacmix_decoder_cosim.so || { tail -20 build/decoder/vl/build.log; echo "vlnggen made no library"; exit 1; }
	mv build/decoder/vl/pacmix_decoder_cosim.so $@

# The decoder as transistors: Yosys write_spice connects cells by position, so the kit cells are
# declared with their ports in the order of the kit's SPICE (pacmix/decoder_spice.py).
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
build/decoder/pacmix_decoder.spice: build/decoder/pacmix_decoder.v pacmix/decoder_spice.py $(HD_SPICE) $(VENV)/.done
	$(PY) -m pacmix.decoder_spice $< $@

# The decoder's transistors at tt: cleared by PD, then ten codes through, every T/B bit compared.
decoder-check: build/decoder/pacmix_decoder.spice
	$(PY) -m pacmix.decoder_check $<

# The CODE edges of codelimits, from the pins' setup and hold that the decoder's flow states.
codelimits: build/stimuli/codelimits.sp
build/stimuli/codelimits.sp: build/decoder/timing.sp pacmix/codelimits.py pacmix/record.py $(VENV)/.done
	$(PY) -m pacmix.codelimits $< build/stimuli
build/stimuli/codelimits_hold.ctl: build/stimuli/codelimits.sp

clean:
	rm -rf build/netlists build/stimuli build/signoff build/fixtures build/layout build/extracted build/model build/decoder build/flow

# Data for the channel's decks, from the decoder RTL's simulation (pacmix/stimulus.py).
STIM_SRC := rtl/pacmix_decoder.sv tb/pacmix_decoder_stim.sv $(wildcard pacmix/*.py) build/decoder/timing.sp
stimuli: build/stimuli/.done
build/stimuli/.done: $(STIM_SRC) $(VENV)/.done
	$(PY) -m pacmix.stimulus build/stimuli
	@touch $@

# The decoder's own bench (Icarus): prints 'failures = N'; signoff's decoder_sim bench runs it.
decoder-sim:
	@mkdir -p build/decoder
	@iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s pacmix_decoder_tb -o build/decoder/tb.vvp rtl/pacmix_decoder.sv \
	  tb/pacmix_decoder_tb.sv $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v
	@vvp -n build/decoder/tb.vvp | grep -v '\$$finish'

# The main job: every channel bench once at the typical corner (no mismatch samples), one after another.
TT_BENCHES := sideband twotone static feedthrough wakeup powerdown celledge noise model decoder_sim decoder_flow codelimits
tt: netlists stimuli fixtures layout extracted model decoder codelimits
	@for b in $(TT_BENCHES); do signoff sim signoff/pacmix.toml $$b --corner tt --samples 0 || exit 1; done

# One bench at one corner while designing, e.g. make sim BENCH=sideband CORNER=tt.
BENCH ?= sideband
CORNER ?= tt
sim: netlists stimuli fixtures layout extracted model decoder codelimits
	signoff sim signoff/pacmix.toml $(BENCH) --corner $(CORNER) --samples 0

# The datasheet's plots (doc/*.png) from a signoff run's folders, each titled with the run's name:
# make datasheet RUN="CI run of 1234abc" [FOLDERS="build/signoff/pacmix"]; signoff sim folders serve
# too (build/signoff/pacmix.sim.BENCH), searched in order for each bench at tt.
RUN ?=
FOLDERS ?= build/signoff/pacmix
datasheet: $(VENV)/.done layout
	@test -n "$(RUN)" || { echo "name the run the plots come from: make datasheet RUN='...'"; exit 1; }
	$(PY) -m pacmix.plots --run "$(RUN)" --out doc -- $(FOLDERS)

# The unit tests of the measurement code (the README's test command is `make test`).
test: $(VENV)/.done
	$(PY) -m pytest -q tests
