# ----------------------------------------------------------------------------
# Makefile  Kobrel build, benches and checks
# ----------------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOGIC   := build/logic

.PHONY: all setup logic layout rules layout-png tables demo check test signoff plots mc200 crossings wakeup regulation model-wakeup en-fall-gates clean

all: logic

# ---- Python -------------------------------------------------------------------

# Every Python of the project runs in its own virtual environment, build/venv, made
# from whichever python3 comes first on PATH (BASE_PYTHON=... picks another) and
# given the pinned packages of requirements.txt once. A system Python that is
# externally managed (PEP 668) is never installed into. The venv's bin/ comes
# first on PATH for every recipe, so the benches that signoff starts as
# "python3 ..." run in it too.
BASE_PYTHON ?= $(shell command -v python3)
VENV        := $(CURDIR)/build/venv
PYTHON      := $(VENV)/bin/python
PACKAGES    := build/venv/packages.stamp
export PATH := $(VENV)/bin:$(PATH)

setup: $(PACKAGES)

$(PACKAGES): requirements.txt
	@test -n "$(BASE_PYTHON)" || { echo "setup: no python3 on PATH" >&2; exit 1; }
	@test -x $(PYTHON) || { echo "setup: making build/venv from $(BASE_PYTHON)"; \
	  $(BASE_PYTHON) -m venv $(VENV) || { rm -rf $(VENV); \
	    echo "setup: $(BASE_PYTHON) -m venv failed (on Debian: apt-get install python3-venv)" >&2; exit 1; }; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- Logic views ------------------------------------------------------------

logic: $(LOGIC)/kobrel_ctrl.vvp $(LOGIC)/kobrel_ctrl_fastforward.vvp $(LOGIC)/kobrel_ctrl_gates.spice

$(LOGIC)/kobrel_ctrl.vvp: rtl/kobrel_ctrl.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ $<

# bench view: the first count shortened (top and enable benches only)
$(LOGIC)/kobrel_ctrl_fastforward.vvp: rtl/kobrel_ctrl.sv benches/ctrl_fastforward.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -s kobrel_ctrl_fastforward -o $@ $^

$(LOGIC)/kobrel_ctrl_gates.json: rtl/kobrel_ctrl.sv rtl/synth.tcl
	mkdir -p $(LOGIC)
	TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -c rtl/synth.tcl

$(LOGIC)/kobrel_ctrl_gates.spice: $(LOGIC)/kobrel_ctrl_gates.json rtl/gates2spice.py | $(PACKAGES)
	$(PYTHON) rtl/gates2spice.py $< $@

# the gate netlist as Verilog: written by the same yosys run (rtl/synth.tcl)
$(LOGIC)/kobrel_ctrl_gates.v: $(LOGIC)/kobrel_ctrl_gates.json
	test -f $@

# the gate netlist on the kit's functional cell models, for d_cosim (ivlng):
# 1 ns clock-to-Q on every flip-flop (UNIT_DELAY), no delay in the gates
SC_VERILOG = $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
$(LOGIC)/kobrel_ctrl_gates.vvp: $(LOGIC)/kobrel_ctrl_gates.v
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' -s kobrel_ctrl -o $@ \
	  $(SC_VERILOG)/primitives.v $(SC_VERILOG)/sky130_fd_sc_hd.v $<

# ---- Layout of the core -------------------------------------------------------

# The script takes about a second, so the GDS is always drawn afresh.
layout: $(PACKAGES)
	$(PYTHON) layout/kobrel_core.py build/gds

# The kit's rule licon.15 (npc around poly licons), which signoff's KLayout deck
# does not hold, on every drawn cell (layout/licon15.drc in KLayout)
rules: layout
	$(PYTHON) layout/rules.py build/gds

layout-png: layout
	$(PYTHON) layout/plot.py build/gds docs/layout.png
	$(PYTHON) layout/kobrel_core.py --floorplan docs/floorplan.png build/gds

# ---- Sizing tables ----------------------------------------------------------

tables: $(PACKAGES)
	$(PYTHON) -m kobrel.tables --out build/tables

# ---- Main job: the whole macro at typical -----------------------------------

# The top bench at tt: 32 us of the whole macro on transistors with the crystal
# and the logic in d_cosim, one ngspice process that prints nothing until it ends
demo: $(PACKAGES) logic layout
	@echo "demo: signoff sim signoff/kobrel.toml top --corner tt: the whole macro at tt (1.8 V, 27 C),"
	@echo "demo: crystal started at 0.72 mA (about 0.3 V on XI), first count shortened; one ngspice"
	@echo "demo: run of about 6 minutes (346 s at tt in the CI run of c6c7492, sharing the machine),"
	@echo "demo: silent until it ends"
	$(SIGNOFF) sim signoff/kobrel.toml top --corner tt
	$(PYTHON) benches/top_plot.py build/signoff/kobrel.sim.top/spec/top/tt docs/top_tt.png

# ---- Wake-up from a small amplitude (standalone, outside CI) -----------------

# The whole macro from under 50 mV peak on XI to a qualified clock at slow and
# tt, one ngspice process a corner in parallel; output in build/wakeup/CORNER.
wakeup: $(PACKAGES) logic layout
	$(PYTHON) benches/wakeup.py --out docs/wakeup.md slow tt
	$(PYTHON) benches/wakeup_plot.py docs/wakeup_envelope.png slow tt

# ---- Regulated amplitude with the supported crystal (standalone, outside CI) ------

# Network (a) with the amplitude regulator, the caps, the clock gate and the crystal
# at full Q, schematic cells at one corner (REGULATION_CORNER, default tt), from about
# 0.25 V peak on XI to a settled amplitude: one ngspice process, 1 ms of circuit time
# (55 to 90 min at tt, see docs/regulation.md); output in build/regulation/CORNER.
# The model bench runs first at the same corner (signoff sim, extracted amplifier and
# bias, about 3 min) for the model's regulated envelope drawn beside the transistors'.
# REGULATION_ARGS=--reuse measures the last run again.
REGULATION_CORNER ?= tt
REGULATION_ARGS   ?=
REGULATION_MODEL  := build/regulation_model
regulation: $(PACKAGES) logic layout
	$(SIGNOFF) sim signoff/kobrel.toml model --corner $(REGULATION_CORNER) --samples 0 \
	  --out $(REGULATION_MODEL)
	$(PYTHON) benches/regulation.py --corner $(REGULATION_CORNER) $(REGULATION_ARGS) \
	  --model $(REGULATION_MODEL)/spec/model/$(REGULATION_CORNER)/model_inputs.npz \
	  --out docs/regulation.md --plot docs/regulation_envelope.png

# ---- The model's start-up against the wake-up record (standalone) ---------------

# Needs the transistor runs of `make wakeup` in build/wakeup/; runs the model bench
# at slow and tt (a few minutes each, in parallel) and compares.
MODEL_WAKEUP := build/model_wakeup

model-wakeup: $(PACKAGES) logic layout
	@test -f build/wakeup/tt/wakeup.txt -a -f build/wakeup/slow/wakeup.txt || \
	  { echo "model-wakeup: run make wakeup first (build/wakeup/CORNER/wakeup.txt)" >&2; exit 1; }
	$(SIGNOFF) sim signoff/kobrel.toml model --corner tt --samples 0 --out $(MODEL_WAKEUP)/tt & tt=$$!; \
	$(SIGNOFF) sim signoff/kobrel.toml model --corner slow --samples 0 --out $(MODEL_WAKEUP)/slow & slow=$$!; \
	wait $$tt; a=$$?; wait $$slow; b=$$?; test $$a = 0 -a $$b = 0
	$(PYTHON) benches/model_wakeup.py --out docs/model_wakeup.md --plot docs/model_wakeup.png \
	  tt=$(MODEL_WAKEUP)/tt/spec/model/tt slow=$(MODEL_WAKEUP)/slow/spec/model/slow

# ---- Tests and sign-off ------------------------------------------------------

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: $(PACKAGES) logic layout
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

check: $(PACKAGES) logic test rules signoff

# ---- Records outside CI ------------------------------------------------------

# MC200_JOBS=N gives each of its two signoff sim runs N cores (default: signoff's own)
MC200_JOBS ?=
mc200: $(PACKAGES) logic layout
	$(PYTHON) benches/mc200.py $(if $(MC200_JOBS),--jobs $(MC200_JOBS)) --out docs/mc200.md

crossings: $(PACKAGES) logic layout
	$(PYTHON) benches/crossings.py --out docs/crossings.md

# the datasheet's loop-gain plot from the last `make signoff` (or .ci/run) here
plots: $(PACKAGES)
	$(PYTHON) benches/loopgain_plot.py build/signoff/kobrel/spec/values.csv docs/loopgain_corners.png

# EN falling before, at and after the qualifying CLKR edge, the whole macro on
# transistors with the logic as its gate netlist in d_cosim and the whole first
# count (review S3, pending en_fall_at_qualify); up to 3 ngspice processes of
# 10 to 15 CPU min each (20 runs); output in build/en_fall_gates/CORNER/PHASE;
# exits non-zero when a run fails, after writing the record. EN_FALL_ARGS=--reuse
# keeps earlier runs of the very same decks
EN_FALL_CORNERS ?= tt slow
EN_FALL_VDD     ?= 1.5
EN_FALL_ARGS    ?=
en-fall-gates: $(PACKAGES) logic layout $(LOGIC)/kobrel_ctrl_gates.vvp
	$(PYTHON) benches/en_fall_gates.py --vdd $(EN_FALL_VDD) $(EN_FALL_ARGS) --out docs/en_fall_gates.md $(EN_FALL_CORNERS)

clean:
	rm -rf build
