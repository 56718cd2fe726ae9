PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl layout test clean
all: netlists rtl layout

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o $(dir $@) -N $(notdir $@) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat $@.log; echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# LOGIC
rtl: build/rtl/orange_sweep_logic.vvp

build/rtl/orange_sweep_logic.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s orange_sweep_logic $(RTL)

# LAYOUT
layout: build/layout/pi.gds

# Magic exits 0 even when the script stops on a Tcl error, so the log and the GDS are checked.
build/layout/pi.gds: layout/pi.tcl
	@mkdir -p $(dir $@)
	@rm -f $@ build/layout/pi.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/pi.log 2>&1
	@if grep -q '^Error' build/layout/pi.log || [ ! -s $@ ]; then \
	  tail -n 30 build/layout/pi.log; echo "layout $< did not write $@"; rm -f $@; exit 1; \
	fi

clean:
	rm -rf build

# LOGIC FLOW
# The stock OpenROAD flow on sky130hd, in build/flow. The flow bench runs it too.
.PHONY: flow
flow:
	flow/run.sh

# IP TOP LEVEL
# make ip-top writes the logic's gate-level SPICE from the routed netlist and runs the whole IP from reset at tt.
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
FLOW_NETLIST := build/flow/results/sky130hd/orange_sweep_logic/base/6_final.v
IP_TOP_LOGIC := build/ip_top/orange_sweep_logic.spice

.PHONY: ip-top ip-top-netlist
ip-top-netlist: $(IP_TOP_LOGIC)

$(FLOW_NETLIST): $(RTL) flow/config.mk flow/orange_sweep_logic.sdc
	flow/run.sh

# The flow writes the scalar ports before the buses, so the pins are put back in the RTL's order,
# which the xlogic line of spice/orange_sweep.spice follows.
$(IP_TOP_LOGIC): $(FLOW_NETLIST) rtl/orange_sweep_logic.sv python/orange_sweep/gate_spice.py
	PYTHONPATH=python python3 -m orange_sweep.gate_spice $< $(SC_HD)/spice/sky130_fd_sc_hd.spice \
	  $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@ --rtl rtl/orange_sweep_logic.sv

ip-top: all $(IP_TOP_LOGIC)
	signoff sim signoff/ip_top/ip_top.toml ip_top --corner tt -j 1

# TESTS AND SIGN-OFF
# Every configuration in signoff/ runs whole, and the worst exit status wins.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: ci signoff pending
test: all
	python3 -m pytest -q

signoff: all
	for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The configurations run side by side, each into its own log, which is printed when all are done.
ci: test
	@mkdir -p build
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	$(MAKE) -s pending; exit $$status

# PLOTS
.PHONY: loop-plot layout-plot
loop-plot: all
	signoff sim signoff/orange_sweep.toml loop_pi --corner tt
	python3 benches/plot_loop.py build/signoff/orange_sweep.sim.loop_pi/spec/loop_pi/tt/pi doc/plots/lock_transient_pi.png

layout-plot: build/layout/pi.gds
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd out=doc/plots/pi_layout.png

# DATASHEET PLOTS
# Drawn from the folders of a finished whole run. The tuning curves are simulated again from each
# corner's vco header and cells, about 15 CPU-minutes a corner on one core.
SIGNOFF_SPEC ?= build/signoff/orange_sweep/spec
MODEL_RUN ?= $(SIGNOFF_SPEC)/model/tt/model

.PHONY: datasheet-plots
datasheet-plots:
	for corner in tt ss_hot ff_cold; do \
	  python3 benches/plot_tuning.py $(SIGNOFF_SPEC)/vco/$$corner build/plots/tuning_$$corner doc/plots/tuning_$$corner.png || exit 1; \
	done
	python3 benches/plot_loop.py $(SIGNOFF_SPEC)/loop_pi/tt/pi doc/plots/lock_transient_pi.png
	python3 benches/plot_loop.py $(SIGNOFF_SPEC)/loop_fallback/tt/fallback doc/plots/lock_transient_fallback.png \
	  --title "fallback mode, tt, m held at 15"
	python3 benches/plot_phase_noise.py $(SIGNOFF_SPEC)/model/tt/budget/phase_noise.txt doc/plots/phase_noise_tt.png
	python3 benches/plot_spectrum.py $(MODEL_RUN) doc/plots/spectrum_tt.png

# STAND-IN COMPARISON
# Runs both settling stand-ins at tt from the header and cells of the last loop_pi run, and
# writes runs/standin_comparison.md. The 3 GHz stand-in takes over an hour of one core a mode.
STANDIN_SIM ?= build/signoff/orange_sweep.sim.loop_pi/spec/loop_pi/tt

.PHONY: standin-compare
standin-compare:
	python3 benches/standin_compare.py --sim $(STANDIN_SIM)

# WHOLE-TRANSISTOR SETTLING
# Settles the loop at tt on every analog block's transistors from the settling run's start, and
# runs the settling run beside it, from the header and cells of the last loop_fallback run. The
# whole run takes about two and a half hours of one core in fallback and four with the interpolator.
WHOLE_SIM ?= build/signoff/orange_sweep.sim.loop_fallback/spec/loop_fallback/tt
WHOLE_MODE ?= fallback

.PHONY: whole-settling
whole-settling:
	python3 benches/whole_settling.py --sim $(WHOLE_SIM) --mode $(WHOLE_MODE)

# CORNER CROSSINGS
# The block benches at the four crossings of the ranges, three runs at a time, one core each.
# The configuration sits under signoff/crossings/, so CI never runs it.
CROSSING_CONFIG := signoff/crossings/crossings.toml
CROSSING_BENCHES := vco pi pfd_cp div12
CROSSING_CORNERS := slow_cold fast_hot_low rc_high rc_low
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)/$(corner).done))

.PHONY: crossings crossing-runs
crossings: all
	rm -rf build/crossings
	mkdir -p build/crossings
	git rev-parse --short HEAD > build/crossings/commit
	-$(MAKE) -j3 crossing-runs
	python3 benches/crossings.py build/crossings runs/crossings.md

crossing-runs: $(CROSSING_RUNS)

# A failed run still leaves its status, log and CPU time for the table.
build/crossings/%.done:
	@mkdir -p $(dir $@)
	/usr/bin/time -f '%U %S %e' -o build/crossings/$*.time \
	  signoff sim $(CROSSING_CONFIG) $(firstword $(subst /, ,$*)) --corner $(notdir $*) --samples 0 -j 1 \
	  --out build/crossings/$*.out > build/crossings/$*.log 2>&1; echo $$? > build/crossings/$*.status
	@touch $@
