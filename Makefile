# ============================================================================
# Makefile : builds netlists and the sequencer image
# ============================================================================

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
PYTHON   ?= python3

.PHONY: all setup netlists rtl layout simnet model main test clean

all: netlists rtl layout simnet model

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem needs its user folder, which an empty HOME lacks
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory' \
	    --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem $*.sch
	@test -s $@

# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/outstage.gds

build/layout/outstage.gds: layout/core.py
	@mkdir -p build/layout
	klayout -zz -r layout/core.py
	@test -s $@ && test -s build/layout/handover.gds

# Simulation netlists of the drawn core: Magic's capacitance extraction, with
# the parallel fingers of each device merged into one instance with m = N
# (layout/merge_parallel.py says why that is exact).  The configurations'
# `extracted` key points at these; signoff still extracts and compares them.
CORE_CELLS := outstage handover
SIMNETS    := $(addprefix build/simnet/,$(addsuffix .spice,$(CORE_CELLS)))

simnet: $(SIMNETS)

$(SIMNETS) &: build/layout/outstage.gds $(addprefix build/xschem/,$(addsuffix .spice,$(CORE_CELLS))) layout/merge_parallel.py layout/extract.toml
	@mkdir -p build/simnet
	signoff extract layout/extract.toml $(CORE_CELLS)
	for cell in $(CORE_CELLS); do \
	    $(PYTHON) layout/merge_parallel.py build/extracted/$$cell.spice build/simnet/$$cell.spice || exit 1; \
	done

# ----------------------------------------------------------------------------
# Channel model
# ----------------------------------------------------------------------------
model: build/model/channel.osdi

build/model/channel.osdi: model/channel.va
	@mkdir -p build/model
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Model sweeps, outside CI
# ----------------------------------------------------------------------------
SWEEPS      := build/sweeps
SWEEP_PARTS := limit power frequency supply stereo

.PHONY: sweeps sweep-fit $(addprefix sweep-,$(SWEEP_PARTS))
.NOTPARALLEL: sweeps

sweeps: $(addprefix sweep-,$(SWEEP_PARTS))

sweep-fit: $(SWEEPS)/fit.json

$(SWEEPS)/fit.json: build/model/channel.osdi $(NETLISTS) build/layout/outstage.gds
	$(PYTHON) -m meas.model_sweeps fit --out $(SWEEPS)

$(addprefix sweep-,$(SWEEP_PARTS)): sweep-%: $(SWEEPS)/fit.json
	$(PYTHON) -m meas.model_sweeps $* --out $(SWEEPS)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
main: setup all
	signoff sim signoff/hpdrv.toml system --corner tt

test: setup all
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
