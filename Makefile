# ==============================================================================
# Makefile   Minocta netlists, benches, budget, plots and sign-off
# ==============================================================================

# A bench piped through tee must still fail make when the bench fails
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON  ?= python3
CORNER  ?= tt
SPICE   := build/spice
LEAVES  := $(wildcard xschem/*.sch)
UPPERS  := $(wildcard spice/*.sp)

.PHONY: all setup netlist ring phases preset monitor phases-sensitivity divider pfdcp loop loop-long loop-charge loop-pullin loop-band-step wires2 model crossings decks lint logic logic-clock-load flow area budget plots test signoff check clean

all: netlist test

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p $(HOME)/.xschem

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlist: $(SPICE)/.stamp

$(SPICE)/.stamp: $(LEAVES) $(UPPERS) xschem/xschemrc $(wildcard xschem/*.sym xschem/symbols/*.sym) scripts/netlist.py minocta/spice.py
	$(PYTHON) scripts/netlist.py $(SPICE)
	touch $@

# ------------------------------------------------------------------------------
# Benches at one corner (CORNER=tt|ss|ff, WIRE_SCALE=1|2)
# ------------------------------------------------------------------------------

BENCH_ENV = MINOCTA_CORNER=$(CORNER) $(if $(WIRE_SCALE),MINOCTA_WIRE_SCALE=$(WIRE_SCALE))

ring phases divider pfdcp preset monitor loop model: netlist
	$(BENCH_ENV) $(PYTHON) benches/$@.py | tee build/$@_$(CORNER).log

# corner.spice and .spiceinit in build/decks/CORNER, to run a deck of benches/ by hand,
# with the nominal cells of the pfdcp and phases decks
decks: netlist
	$(PYTHON) -m minocta.deck $(CORNER)
	$(PYTHON) benches/pfdcp.py --decks $(CORNER)
	$(PYTHON) benches/phases.py --decks $(CORNER)

# One-sigma shift of each device in turn, compared with BENCH_LOG when given
phases-sensitivity: netlist
	$(BENCH_ENV) $(PYTHON) scripts/phases_sensitivity.py $(if $(BENCH_LOG),--bench-log $(BENCH_LOG)) > build/$@_$(CORNER).log
	cat build/$@_$(CORNER).log

# The transistor run of the loop bench over 64 cycles, outside sign-off
loop-long: netlist
	$(BENCH_ENV) $(PYTHON) benches/loop.py --cycles 64 | tee build/$@_$(CORNER).log

# The loop bench's pump charge curve alone, at the calibrated code and lock
# point, outside sign-off.  C2 (F, a list) replaces the filter's C2 in turn.
loop-charge: netlist
	$(BENCH_ENV) $(PYTHON) benches/loop.py --charge $(addprefix --filter-c2 ,$(C2)) \
		| tee build/$@_$(CORNER)$(if $(WIRE_SCALE),_w$(WIRE_SCALE)).log

# The whole loop on transistors from the middle preset with the phase step,
# about 100 reference cycles, outside sign-off
loop-pullin: netlist
	mkdir -p build
	MINOCTA_CORNER=tt $(PYTHON) benches/loop.py --pullin --cycles 100 > build/loop-pullin_tt.log
	cat build/loop-pullin_tt.log
	$(PYTHON) scripts/plot_lock.py --pullin build/runs/loop_pullin/tt/pullin_history.json doc/plots/lock_pullin.png

# The whole core on transistors locked on the band beside the calibrated one,
# stepped back to it after one lock window and run for six more, about 1.8 us
# at tt, outside sign-off
loop-band-step: netlist
	mkdir -p build
	MINOCTA_CORNER=tt $(PYTHON) benches/loop.py --band-step > build/loop-band-step_tt.log
	cat build/loop-band-step_tt.log

# Doubled wires where sign-off has no run: the loop bench at tt and ff and the
# pfdcp bench at every corner, about 100 CPU minutes in all
WIRES2_RUNS := loop_tt loop_ff pfdcp_tt pfdcp_ss pfdcp_ff

wires2: $(addprefix wires2_,$(WIRES2_RUNS))

# No tee, so a failed bench stops make
wires2_%: netlist
	mkdir -p build/wires2
	MINOCTA_CORNER=$(lastword $(subst _, ,$*)) MINOCTA_WIRE_SCALE=2 \
		$(PYTHON) benches/$(firstword $(subst _, ,$*)).py > build/wires2/$*.log
	grep -v '^\*' build/wires2/$*.log

# Each block's shortest bench at the crossings of signoff/crossings.toml, one
# bench at a time because each runs two workers, outside sign-off.  The base
# corners' figures come from the values of a whole sign-off run.
SIGNOFF_VALUES ?= build/signoff/minocta/spec/values.csv

crossings: netlist
	$(PYTHON) scripts/crossings.py --values $(SIGNOFF_VALUES)

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------

# The logic alone, then the IP top with the core's black box
lint:
	verilator --lint-only -Wall --top-module minocta_ctrl rtl/*.sv
	verilator --lint-only -Wall --top-module minocta rtl/*.sv rtl/top/*.sv
	TMPDIR=/tmp $(PYTHON) scripts/top_ports.py

# Clock pin load of the logic on ref_out and fb_out, from a synthesis
logic-clock-load:
	TMPDIR=/tmp $(PYTHON) scripts/logic_clock_load.py spice/logic_clock_load.sp

# No tee, so a failed bench stops make
logic:
	mkdir -p build/logic
	$(PYTHON) benches/logic.py > build/logic_tt.log
	cat build/logic_tt.log

# The flow bench: minocta_ctrl through the stock OpenROAD flow into build/flow
flow:
	mkdir -p build
	$(PYTHON) benches/flow.py > build/flow.log
	cat build/flow.log

# Fins, capacitance and area estimate of the analog blocks (datasheet section 9)
area: netlist
	$(PYTHON) scripts/block_area.py

# ------------------------------------------------------------------------------
# Noise budget and plots
# ------------------------------------------------------------------------------

budget: netlist
	$(PYTHON) model/noise_budget.py

plots:
	$(PYTHON) scripts/plot_lock.py build/runs/loop/tt/lock_history.json doc/plots/lock_transient.png
	$(PYTHON) scripts/plot_worst_jitter.py doc/plots/phase_noise_by_source.png build/runs/model/tt build/runs/model/ss build/runs/model/ff

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/minocta.toml

check: test signoff

clean:
	rm -rf build
