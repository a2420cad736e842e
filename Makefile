PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
LEAVES := ashen_transconductor ashen_cap_array ashen_hold ashen_replica_bias ashen_tuner_input ashen_comparator ashen_injection ashen_tuner_keep
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
DRAWN_LEAVES := ashen_transconductor ashen_cap_array ashen_hold
LVS_NETLISTS := $(DRAWN_LEAVES:%=$(BUILD)/lvs/%.spice) $(BUILD)/lvs/ashen_biquad.spice

.PHONY: all netlists lvs-netlists tools test model-lint check response crossings plots datasheet-plots records linearity clean

all: netlists lvs-netlists layout

# every signoff configuration of the filter reads the leaves, the LVS netlist of the
# biquad and its layout; the tuning bench reads the logic's Icarus image, and the
# powerdown and logic_power benches its synthesised netlist
SIGNOFF_INPUTS := netlists lvs-netlists layout tuner-cosim synth

tools:
	@for tool in xschem ngspice signoff tclsh iverilog vvp verilator; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool not found on PATH" >&2; exit 1; }; \
	done
	@test -f $(XSCHEMRC) || { echo "error: no xschemrc at $(XSCHEMRC) (is the sky130A kit installed?)" >&2; exit 1; }

netlists: tools $(NETLISTS)

# xschem needs its user folder, and parallel starts race on the undo file
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym | tools
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

# LVS netlists: the same schematics with their wire-load estimates left out
lvs-netlists: tools $(LVS_NETLISTS)

$(BUILD)/lvs/%.spice: xschem/%.sch xschem/%.sym | tools
	@mkdir -p $(BUILD)/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
	  -o $(BUILD)/lvs -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

$(BUILD)/lvs/ashen_biquad.spice: spice/ashen_biquad.spice layout/lvs_netlist.tcl $(DRAWN_LEAVES:%=$(BUILD)/lvs/%.spice)
	tclsh layout/lvs_netlist.tcl $@ spice/ashen_biquad.spice $(DRAWN_LEAVES:%=$(BUILD)/lvs/%.spice)

# layout of one biquad: Magic draws it from the cell scripts through the batch driver
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
.PHONY: layout
layout: $(BUILD)/layout/ashen_biquad.gds

# the view and netlist scripts draw nothing
LAYOUT_SCRIPTS := $(filter-out layout/silicon_view.tcl layout/lvs_netlist.tcl,$(wildcard layout/*.tcl))

$(BUILD)/layout/ashen_biquad.gds: $(LAYOUT_SCRIPTS)
	@command -v magic >/dev/null || { echo "error: magic not found on PATH" >&2; exit 1; }
	ASHEN_CELL=ashen_biquad magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl

# filter at tt: trimmed code, centre frequency, centre gain, 1 MHz attenuation
response: $(SIGNOFF_INPUTS)
	signoff sim signoff/ashen.toml response --corner tt

# crossings of the ranges, outside CI: each block's shortest bench at the six corners of
# benches/crossings.toml, the response on the silicon view at the same corners, fc against
# supply and temperature at tt, the stages' w0 over 20 mismatch samples, a 1 ms supply
# ramp and a wake-up with IREF gated by PD
CROSSING_CORNERS := ss_cold_high_supply,ff_hot_low_supply,tt_low_supply,tt_high_supply,ss_cold_low_passives,ff_hot_high_passives
CROSSING_BENCHES := response bias_loop cm_loop startup powerdown

crossings: $(SIGNOFF_INPUTS) silicon-view
	@mkdir -p $(BUILD)/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 4 \
	    2>&1 | tee $(BUILD)/crossings/$$bench.log; \
	done
	signoff sim benches/crossings_silicon.toml response --corner $(CROSSING_CORNERS) --samples 0 -j 4 \
	  2>&1 | tee $(BUILD)/crossings/response_silicon.log
	signoff sim signoff/ashen.toml response --corner tt --samples 0 --at vdd=1.62,1.8,1.98 -j 3 \
	  2>&1 | tee $(BUILD)/crossings/response_supply.log
	signoff sim signoff/ashen.toml response --corner tt --samples 0 --at temp=-40,27,85 -j 3 \
	  2>&1 | tee $(BUILD)/crossings/response_temperature.log
	signoff sim benches/crossings.toml wakeup_gated --corner tt --samples 0 --at temp=85 \
	  2>&1 | tee $(BUILD)/crossings/wakeup_gated.log
	signoff sim signoff/ashen.toml response --corner tt --samples 20 -j 4 \
	  2>&1 | tee $(BUILD)/crossings/response_mismatch.log
	signoff sim signoff/ashen.toml startup --corner tt --samples 0 --at tramp=1m \
	  2>&1 | tee $(BUILD)/crossings/startup_slow_ramp.log
	signoff sim benches/crossings.toml input_cm --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 4 \
	  2>&1 | tee $(BUILD)/crossings/input_cm.log

# the tuner's records, outside CI, about two hours on 8 cores: on the sign-off view, the
# relay oscillation against fc at the five corners and six crossings (finding T1) and a
# search from reset at the same eleven corners; on the schematic view, a search with a
# 30 mV in-band tone at the input (finding T3) and with PD in the middle of a search;
# and the synthesised logic's supply power on transistors at tt
TUNING_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
.PHONY: tuning-records
tuning-records: $(SIGNOFF_INPUTS)
	@mkdir -p $(BUILD)/tuning_records
	signoff sim benches/crossings.toml oscillation --corner $(TUNING_CORNERS),$(CROSSING_CORNERS) --samples 0 -j 8 \
	  2>&1 | tee $(BUILD)/tuning_records/oscillation.log
	signoff sim benches/crossings.toml tuning --corner $(TUNING_CORNERS),$(CROSSING_CORNERS) --samples 0 -j 8 \
	  2>&1 | tee $(BUILD)/tuning_records/tuning.log
	signoff sim benches/crossings.toml tuning --corner tt --samples 0 --schematic --at amp1=0.03 \
	  2>&1 | tee $(BUILD)/tuning_records/tuning_tone.log
	signoff sim benches/crossings.toml tuning_abort --corner tt --samples 0 --schematic \
	  2>&1 | tee $(BUILD)/tuning_records/tuning_abort.log
	signoff sim benches/crossings.toml logic_power --corner tt --samples 0 \
	  2>&1 | tee $(BUILD)/tuning_records/logic_power.log

# the model's long records, outside CI: compression and two tones at five corners with
# transistor spot checks; writes doc/model_records.rst and doc/ashen_compression.png
records: $(SIGNOFF_INPUTS)
	tclsh model/records.tcl

# linearity against level for the datasheet, outside CI: in-band IM3 at 10, 20, 50 and
# 100 mVpp a tone and desensitisation by 100, 200, 300 and 500 mVpp blockers. signoff sim
# exits 1 when a level misses its row, which the larger levels do by design, so only a
# run that gave no value fails the target.
LINEARITY_CORNERS := tt,ss_cold

linearity: $(SIGNOFF_INPUTS)
	@mkdir -p $(BUILD)/linearity
	-signoff sim signoff/ashen.toml intermod --corner $(LINEARITY_CORNERS) --at tone=0.005,0.01,0.025,0.05 -j 3 \
	  > $(BUILD)/linearity/intermod.log 2>&1
	-signoff sim signoff/ashen.toml desense --corner $(LINEARITY_CORNERS) --at blocker=0.05,0.1,0.15,0.25 -j 3 \
	  > $(BUILD)/linearity/desense.log 2>&1
	@cat $(BUILD)/linearity/intermod.log $(BUILD)/linearity/desense.log
	@! grep -q "not measured" $(BUILD)/linearity/intermod.log $(BUILD)/linearity/desense.log \
	  || { echo "error: a linearity run gave no value" >&2; exit 1; }

# pictures of the docs, committed with their generators: the layout picture from the
# rule below, the datasheet plots from doc/plots/
plots: doc/ashen_biquad_layout.png datasheet-plots

doc/ashen_biquad_layout.png: $(BUILD)/layout/ashen_biquad.gds layout/plot_layout.py
	klayout -zz -rd cell=ashen_biquad -rd png=$@ -rd width=900 -r layout/plot_layout.py

# each script runs its bench of benches/plots.toml (extracted biquad) and writes its PNGs
# from the run folders
DATASHEET_SCRIPTS := response noise wakeup tuning

datasheet-plots: $(SIGNOFF_INPUTS)
	@command -v gnuplot >/dev/null || { echo "error: gnuplot not found on PATH" >&2; exit 1; }
	@for script in $(DATASHEET_SCRIPTS); do \
	  tclsh doc/plots/$$script.tcl || exit 1; \
	done

# the model must build warning-free in both simulators
MODEL_SOURCES := model/ashen_tb.sv model/ashen.sv model/ashen_biquad.sv

model-lint: tools
	@mkdir -p $(BUILD)/model
	iverilog -g2012 -Wall -o $(BUILD)/model/lint.vvp $(MODEL_SOURCES) > $(BUILD)/model/iverilog.log 2>&1 \
	  || { cat $(BUILD)/model/iverilog.log; exit 1; }
	@test ! -s $(BUILD)/model/iverilog.log || { cat $(BUILD)/model/iverilog.log; echo "error: iverilog warned" >&2; exit 1; }
	verilator --lint-only -Wall --top-module ashen_tb $(MODEL_SOURCES)

test: netlists model-lint
	tclsh tests/run.tcl
	tclsh tests/fit.tcl
	tclsh tests/model.tcl
	tclsh tests/make_targets.tcl

# tests, then sign-off of every configuration; OPEN (all failures pending) passes. The
# filter's configuration takes every core, and the smaller ones run beside it on two.
check: test $(SIGNOFF_INPUTS)
	@status=0; \
	logs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  logs="$$logs $(BUILD)/signoff-$$(basename $$config .toml).log"; \
	done; \
	echo "== signoff run signoff/ashen.toml, and the other configurations beside it on two cores"; \
	signoff run signoff/ashen.toml > $(BUILD)/signoff-ashen.log 2>&1 & \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/ashen.toml) continue ;; esac; \
	  signoff run -j 2 $$config > $(BUILD)/signoff-$$(basename $$config .toml).log 2>&1; \
	done; \
	wait; \
	for log in $$logs; do \
	  echo "== $$log"; cat $$log; \
	  case "$$(tail -n 1 $$log)" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) status=1 ;; \
	  esac; \
	done; \
	echo "== signoff/pending"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "(empty)"; fi; \
	exit $$status

clean:
	rm -rf $(BUILD)

# silicon view of the drawn biquad: Magic's netlist less the met4-over-met3 coupling
# inside each MIM footprint; signoff/ashen_silicon.toml simulates it
SILICON_VIEW := $(BUILD)/silicon/ashen_biquad.spice
.PHONY: silicon-view test-silicon-view
silicon-view: $(SILICON_VIEW)

$(BUILD)/extracted/ashen_biquad.spice: $(BUILD)/layout/ashen_biquad.gds $(LVS_NETLISTS) signoff/ashen_biquad.toml
	signoff extract signoff/ashen_biquad.toml ashen_biquad

$(SILICON_VIEW): $(BUILD)/extracted/ashen_biquad.spice $(BUILD)/layout/ashen_biquad.gds layout/silicon_view.tcl
	@mkdir -p $(BUILD)/silicon
	tclsh layout/silicon_view.tcl $(BUILD)/layout/ashen_biquad.gds ashen_biquad $< $@

test-silicon-view:
	@command -v magic >/dev/null || { echo "error: magic not found on PATH" >&2; exit 1; }
	tclsh tests/silicon_view.tcl

test: test-silicon-view
check: silicon-view

# TUNER LOGIC
# the tuner's RTL and its bench must build warning-free in both simulators
RTL_SOURCES := rtl/ashen_tuner.sv rtl/ashen_tuner_tb.sv
COSIM_IMAGE := $(BUILD)/cosim/ashen_tuner.vvp
SYNTH_NETLISTS := $(BUILD)/synth/ashen_tuner.v $(BUILD)/synth/ashen_tuner.spice
.PHONY: rtl-lint synth tuner-cosim tuner-cosim-check

rtl-lint: tools
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/lint.vvp $(RTL_SOURCES) > $(BUILD)/rtl/iverilog.log 2>&1 \
	  || { cat $(BUILD)/rtl/iverilog.log; exit 1; }
	@test ! -s $(BUILD)/rtl/iverilog.log || { cat $(BUILD)/rtl/iverilog.log; echo "error: iverilog warned" >&2; exit 1; }
	verilator --lint-only -Wall --top-module ashen_tuner rtl/ashen_tuner.sv
	verilator --lint-only -Wall --timing --top-module ashen_tuner_tb $(RTL_SOURCES)

# gate-level netlists on sky130_fd_sc_hd at tt, Verilog and SPICE with the wrapper
synth: $(SYNTH_NETLISTS)

$(SYNTH_NETLISTS) &: rtl/ashen_tuner.sv rtl/synth.tcl
	@command -v yosys >/dev/null || { echo "error: yosys not found on PATH" >&2; exit 1; }
	@mkdir -p $(BUILD)/synth
	yosys -q -l $(BUILD)/synth/yosys.log -c rtl/synth.tcl

# Icarus image of the logic for benches/include/tuner_cosim.spi, which finds it
# through $ROOT
tuner-cosim: $(COSIM_IMAGE)

$(COSIM_IMAGE): rtl/ashen_tuner.sv | tools
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/ashen_tuner.sv

# one search through d_cosim with plain ngspice; $ROOT is put in as signoff would
tuner-cosim-check: $(COSIM_IMAGE) benches/tuner_cosim.sp benches/include/tuner_cosim.spi
	sed 's|$$ROOT|$(CURDIR)|g' benches/include/tuner_cosim.spi > $(BUILD)/cosim/tuner_cosim.spi
	sed 's|include/tuner_cosim.spi|tuner_cosim.spi|' benches/tuner_cosim.sp > $(BUILD)/cosim/tuner_cosim.sp
	cd $(BUILD)/cosim && ngspice -b tuner_cosim.sp > tuner_cosim.log 2>&1 \
	  || { cat tuner_cosim.log; exit 1; }
	@grep '^cosim_' $(BUILD)/cosim/tuner_cosim.log
	@grep -q '^cosim_failures = 0$$' $(BUILD)/cosim/tuner_cosim.log \
	  || { echo "error: the cosim search did not end as expected, see $(BUILD)/cosim/tuner_cosim.log" >&2; exit 1; }

test: rtl-lint tuner-cosim-check
