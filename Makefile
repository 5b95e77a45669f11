# ----------------------------------------------------------------------------
# Makefile  Kobrel build, benches and checks
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOGIC   := build/logic

.PHONY: all logic tables demo check test signoff plots mc200 clean

all: logic

# ---- Logic views ------------------------------------------------------------

logic: $(LOGIC)/kobrel_ctrl.vvp $(LOGIC)/kobrel_ctrl_gates.spice

$(LOGIC)/kobrel_ctrl.vvp: rtl/kobrel_ctrl.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ $<

$(LOGIC)/kobrel_ctrl_gates.json: rtl/kobrel_ctrl.sv rtl/synth.tcl
	mkdir -p $(LOGIC)
	TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -c rtl/synth.tcl

$(LOGIC)/kobrel_ctrl_gates.spice: $(LOGIC)/kobrel_ctrl_gates.json rtl/gates2spice.py
	$(PYTHON) rtl/gates2spice.py $< $@

# ---- Sizing tables ----------------------------------------------------------

tables:
	$(PYTHON) -m kobrel.tables --out build/tables

# ---- Main job: the whole macro at typical -----------------------------------

demo: logic
	$(SIGNOFF) sim signoff/kobrel.toml top --corner tt
	$(PYTHON) benches/top_plot.py build/signoff/kobrel.sim.top/spec/top/tt docs/wakeup_tt.png

# ---- Tests and sign-off ------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: logic
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

check: logic test signoff

clean:
	rm -rf build
