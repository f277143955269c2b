# ============================================================================
# Makefile  HYDRAC build, benches and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/hydrac.toml
SIM     := $(SIGNOFF) sim $(CONFIG)

# One transmitter run holds 2.85 GB, most of it the kit's binned models copied
# into every device, so parallel runs are limited by memory as well as cores.
# Past four at once the runs slow each other through the memory system, and
# a transmitter deck then costs about 60 % more CPU time.
JOBS    ?= $(shell $(PYTHON) -c "import os; kb = int(open('/proc/meminfo').read().split('MemAvailable:')[1].split()[0]); print(max(1, min(4, os.cpu_count(), kb // (3000 * 1024))))")

.PHONY: all help deps tx test pytest signoff design balun supply cascode offsets iref settle superposition bias \
        solver model-records clean

all: build/rtl/hydrac_decoder.vvp layout

help:
	@echo "make tx             the transmitter at typical: figures and build/tx_quadrants_spectrum.png"
	@echo "                    (one ngspice run of about 13 minutes that prints only when it ends)"
	@echo "make test           the measurement's tests, then signoff run on every configuration"
	@echo "make all            the clock generator's GDS and the decoder, which every bench needs"
	@echo "make design         the design runs: balun supply cascode offsets iref settle superposition bias"
	@echo "make crossed        the block benches at the crossed corners"
	@echo "make solver         tx_quadrants and tx_axes at typical against a converged solver"
	@echo "make model-records  the model over every code at every corner, and its transfer plot"
	@echo "make datasheet      noise, harmonics and the datasheet's plots"
	@echo "make decoder-tb     the decoder's testbench in Icarus"
	@echo "make decoder-flow   the decoder through the stock OpenROAD flow"
	@echo "make clean          remove build/"

include rtl/rtl.mk
include layout/layout.mk
include benches/crossed.mk
include flow/flow.mk
include benches/datasheet.mk

# ----------------------------------------------------------------------------
# Main job: the transmitter at typical, figures and spectrum
# ----------------------------------------------------------------------------
tx: deps all
	@echo "tx_quadrants at typical: one transmitter run, about 13 minutes with no output until it ends"
	$(SIM) tx_quadrants --corner typical
	$(PYTHON) -m hydrac.plot build/signoff/hydrac.sim.tx_quadrants/spec/tx_quadrants/typical/wave.txt \
	    build/tx_quadrants_spectrum.png --bench tx_quadrants

# Python packages that the measurement imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run -j $(JOBS) $$config | tee build/signoff_$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff_$$(basename $$config .toml).log | grep -Eq 'SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# ----------------------------------------------------------------------------
# Design runs, recorded in the README
# ----------------------------------------------------------------------------
design: balun supply cascode offsets iref settle superposition bias

balun: all
	$(SIM) balun_zin --corner typical

supply:
	$(SIM) supply_ac --corner typical

cascode:
	$(SIM) cascode_op --corner slow_cold
	$(SIM) cascode_op --corner fast_hot

# Code edges at four leads before the capture edge. The capture moves to the
# second clk_code edge after reset, so that the longest lead still falls
# after reset.
offsets: all
	$(SIM) tx_modes --corner typical --samples 0 -j $(JOBS) \
	    --at code_lead=0.125,0.375,0.625,0.875 --at t_capture=14.54e-9

# iref at the ends of its 5 % tolerance, each at its harder corner
iref: all
	$(SIM) tx_quadrants --corner slow_cold --at iref_ua=47.5
	$(SIM) tx_quadrants --corner fast_hot --at iref_ua=52.5

# Every code step of the transmitter benches, each held 16 periods, at
# every corner
settle: all
	$(SIM) tx_settle_quadrants --corner typical,slow_cold,fast_hot -j $(JOBS)
	$(SIM) tx_settle_modes --corner typical,slow_cold,fast_hot -j $(JOBS)
	$(SIM) tx_settle_axes --corner typical,slow_cold,fast_hot -j $(JOBS)

# Axis codes against full code, |P(63,0) + P(0,63)| / |P(63,63)|
superposition: all
	$(SIM) tx_superposition --corner typical,slow_cold,fast_hot -j $(JOBS)

# The sign-off solver settings against a converged reference (bypass off,
# reltol 1e-3, xtrtol 1): each deck is run both ways at typical, and
# hydrac.solver compares the segment phasors normalised to the first.
SOLVER_OUT := build/signoff/solver

solver: all
	$(SIGNOFF) sim signoff/design/solver.toml tx_quadrants tx_axes --corner typical -j 2 --out $(SOLVER_OUT)/reference
	$(SIM) tx_quadrants tx_axes --corner typical --samples 0 -j 2 --out $(SOLVER_OUT)/signoff
	@for bench in tx_quadrants tx_axes; do \
	    echo "== $$bench against the reference"; \
	    $(PYTHON) -m hydrac.solver $$bench $(SOLVER_OUT)/reference/spec/$$bench/typical/wave.txt \
	        $(SOLVER_OUT)/signoff/spec/$$bench/typical/wave.txt || exit 1; \
	done

# Path isolation and settling of the bias filters
bias:
	$(SIM) bias_ac --corner typical,slow_cold,fast_hot

# ----------------------------------------------------------------------------
# Model records: every code, the whole constellation and a single-sideband
# tone at every corner, from the tables of the model bench
# ----------------------------------------------------------------------------
MODEL_RUNS := build/signoff/model_records/spec/model

model-records: all
	$(SIM) model --corner typical,slow_cold,fast_hot -j $(JOBS) --out build/signoff/model_records
	$(PYTHON) -m hydrac.records $(MODEL_RUNS)/typical $(MODEL_RUNS)/slow_cold $(MODEL_RUNS)/fast_hot \
	    --plot doc/hydrac_model_transfer.png

clean:
	rm -rf build
