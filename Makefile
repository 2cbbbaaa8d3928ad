# grove-edge: a 1.0 GHz injection-locked transmit clock multiplier on SKY130

PYTHON := .venv/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
RTL := rtl/grove_edge_logic.sv rtl/sequencer.sv rtl/track_filter.sv rtl/lock_monitor.sv rtl/register_port.sv rtl/div_monitor.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv models tables rtl loop lock-plots behavioural crossings layout layout-plot extract test bench-cpu clean

all: loop

venv: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

models: venv
	$(PYTHON) -m grove_edge.spice build/models

tables: models
	$(PYTHON) -m grove_edge.tables

rtl: build/rtl/grove_edge_logic.vvp

build/rtl/grove_edge_logic.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s grove_edge_logic $(RTL)

# the transistor loop at tt, with its lock plot
loop: models extract
	$(PYTHON) -m grove_edge.loop --whole --corner tt --dir build/loop/tt --plot doc/plots/lock_tt.png

# the logic through the stock OpenROAD flow on sky130hd, slow and fast Liberty, into build/flow
.PHONY: flow
flow:
	flow/run.sh build/flow

# lock transients of the loop bench's settling runs at each corner, from a signoff run's folders
RUNS ?= build/signoff/grove_edge/spec/loop
lock-plots: venv
	for corner in tt ss_hot ff_cold; do \
	  $(PYTHON) -m grove_edge.loop --corner $$corner --replot $(RUNS)/$$corner/settling --plot doc/plots/settling_$$corner.png; \
	done

# each block's shortest bench at the crossings of the specification's ranges, into doc/crossings.md
crossings: models extract
	$(PYTHON) -m grove_edge.crossings --jobs 4

# the whole analog deck with the codes held around balance, outside CI (CORNER=tt by default)
.PHONY: window-run
window-run: models extract
	$(PYTHON) -m grove_edge.window_run --corner $(or $(CORNER),tt) --dir build/window_run/$(or $(CORNER),tt)

# bias and coarse DAC from every operating-point start at the corners and crossings, and their
# start-up from EN at the three corners, outside CI
.PHONY: bias-check
bias-check: models extract
	$(PYTHON) -m grove_edge.bias_check --jobs 2

# each analog block's power in lock, from the loop bench's held run with an ammeter on each block's
# supply, outside CI (CORNER=tt by default)
.PHONY: power-split
power-split: models extract
	$(PYTHON) -m grove_edge.power_split --corner $(or $(CORNER),tt) --dir build/power_split/$(or $(CORNER),tt)

# the waiting window's arming edge in 1 ps steps across the arming flop's aperture, outside CI
.PHONY: arming-sweep
arming-sweep: models extract
	$(PYTHON) -m grove_edge.arming_sweep --corner $(or $(CORNER),tt) --dir build/arming_sweep/$(or $(CORNER),tt)

# the development deck with behavioural ring, divider, window and sampler
behavioural: models
	$(PYTHON) -m grove_edge.behavioural --dir build/behavioural

# the drawn ring, from its Magic script, into build/layout
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl </dev/null

# the drawn ring's netlist (capacitance only) for the runs outside signoff
extract: build/extracted/ring.spice

build/extracted/ring.spice: build/layout/ring.gds circuits/ring.sp
	signoff extract signoff/ring.toml ring

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/ring.gds doc/plots/ring_layout.png

test: models rtl extract
	$(PYTHON) -m pytest -q tests
	@start=$$(date +%s); status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	echo; $(MAKE) --no-print-directory bench-cpu; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	echo "sign-off CPU time (user, system): the shell, then the runs and their simulations:"; times; \
	exit $$status

# CPU seconds that each command bench printed at each corner, sample and fault of the last sign-off
bench-cpu:
	@echo "bench CPU (cpu_s as each bench printed it), by run folder:"; \
	find build/signoff -path '*/spec/*' \( -name command.log -o -name run.log \) | sort | \
	  awk '{ line = ""; while ((getline line < $$0) > 0) if (line ~ /^cpu_s = /) { split(line, word, " "); \
	    path = $$0; sub(/^build\/signoff\//, "", path); sub(/\/(command|run)\.log$$/, "", path); \
	    printf "  %-60s %8.1f s\n", path, word[3]; total += word[3] } close($$0) } \
	    END { printf "  %-60s %8.1f s (%.1f min)\n", "all command benches", total, total / 60 }'

clean:
	rm -rf build
