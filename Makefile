# Wardco: the specification's commands (Wardco: specification, The requirement, as given: Commands) and the project's own.
# Every target runs from the project's root. A target not built yet exits non-zero and says so.

SHELL      := bash
PYTHON     ?= python3
PYEXE      ?= $(or $(PYTHON_EXE),python3)
BLOCK      ?= dco
CORNER     ?= tt
CORNERS    := tt ss ff sf fs
BENCHES    := $(sort $(basename $(notdir $(wildcard benches/*.sp))))
export TMPDIR := /tmp

.PHONY: help bench loop loop-reset model noise noise-inject layout lvs pex-loop logic pnr sweep-long netlist netlist-check \
        reset test clean

help:
	@echo "make bench BLOCK=<$(BENCHES)> CORNER=<$(CORNERS)>"
	@echo "make netlist [LEAF=..] | netlist-check | logic | model CORNER=.. | reset | test"
	@echo "make loop CORNER=..   the transistor PLL at N = 15 from standby exit, then the N-write deck"
	@echo "make loop-reset CORNER=..  a reset while locked at N = 15, then the next lock (by hand)"
	@echo "make noise CORNER=..  jitter at 600 MHz by source, an estimate from sensitivities and device noise"
	@echo "make noise-inject CORNER=..  the noise bench's conversion checked by injected currents (by hand)"
	@echo "make layout           the DCO's layout (build/layout/dco.gds) and doc/dco_layout.png"
	@echo "not built yet: lvs pex-loop pnr sweep-long"

# One bench of one block at one corner (an unknown BLOCK or CORNER lists the valid ones).
bench:
	@$(PYTHON) scripts/bench.py "$(BLOCK)" --corner "$(CORNER)"

# Leaf netlists from the xschem schematics (generated, committed); LEAF= limits it to one leaf.
netlist:
	@bash scripts/netlist.sh spice $(LEAF)

# CI: the committed netlists equal freshly generated ones.
netlist-check:
	@bash scripts/netlist_check.sh

# Self-checking RTL bench (Verilator), then the reset test in Icarus.
logic:
	@bash scripts/logic.sh
	@bash scripts/icarus_reset.sh

# Behavioural loop: Verilog-A DCO, behavioural TDC and divider, the logic through d_cosim.
model:
	@$(PYTHON) scripts/model.py --corner "$(CORNER)"

# Whole transistor deck from reset to lock, N = 8 (row reset_lock).
reset:
	@$(PYTHON) scripts/bench.py reset --corner "$(CORNER)"

# Whole transistor PLL at N = 15 from standby exit with the model's held codes, beside its behavioural
# twin (rows loop_locked, spur, model_relock, model_code, clean_clock, power), then the second deck: an
# N write while locked (the gate closes with no runt). At tt the whole deck (54 to 90 CPU-min); at ss, ff,
# sf and fs the two-run form (16 to 28); the N-write deck 28 to 39 (measured with its earlier start).
loop:
	@$(PYTHON) scripts/loop_bench.py --corner "$(CORNER)"
	@$(PYTHON) scripts/loop_bench.py --corner "$(CORNER)" --nwrite

# A reset while locked at N = 15: rst_n low 100 ns from 0.1 ns after a clk_out rise, then the warm
# restart to the next lock; no clk_out edge may pass between. Run by hand, not in CI (54 to 57 CPU-min).
loop-reset:
	@$(PYTHON) scripts/loop_bench.py --corner "$(CORNER)" --reset

# Jitter at 600 MHz by source (row jitter), estimated from simulated sensitivities and device noise.
noise:
	@$(PYTHON) scripts/noise.py --corner "$(CORNER)"

# The noise bench's conversion checked by a known current beside one device of each group, after
# make noise at the same corner. Run by hand, not in CI (about 26 CPU-min on two cores at tt).
noise-inject:
	@$(PYTHON) scripts/noise_inject.py --bench "build/noise/$(CORNER)" --folder "build/noise_inject/$(CORNER)"

# The DCO's layout from spice/dco.spice with the kit's PCells (KLayout Python); DRC and LVS by signoff.
layout:
	@$(PYEXE) layout/dco.py

lvs pex-loop pnr sweep-long:
	@echo "make $@: not built yet (see signoff/pending for the rows it will carry)" >&2; exit 2

# The README's test command: own tests, then the sign-off with the pending list.
test:
	@bash scripts/test.sh

clean:
	rm -rf build
