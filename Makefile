# ------------------------------------------------------------------------------
# Makefile
# Build, test and sign-off targets for duiband
# ------------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON    ?= python3
SHELL     := /bin/bash

LEAVES    := bias_tree bias_bank ota_core mirror_div1 mirror_div2 mirror_div4 mirror_div8 \
             peak_hold peak_hold_500 peak_hold_2k chan_gate env_cmp
NETLISTS  := $(LEAVES:%=build/xschem/%.spice)

CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists generated layout core-layout mirror-layout hold-layout bias-layout layout-png model test signoff burst ratio-sweep kink leak-stack crossings model-records env-coupling plots clean

all: netlists generated model

netlists: $(NETLISTS)

# ---------------------------------------------------------------- leaf netlists
# xschem comments out the top-level .subckt line and its continuation lines,
# so they are restored here.
# HOME points into build/ because parallel xschem runs fail without ~/.xschem.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e '/^\.subckt /,/^\*\./ s/^\*+ /+ /' \
	  -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- generated schematics
# Typed out again into build/gen, where sign-off compares them with the
# committed copies.
# ota_core_gen.py writes one file, the others every cell of their family.
generated: build/gen/ota_core.sch build/gen/peak_hold.sch build/gen/mirror_div4.sch build/gen/bias_tree.sch \
           build/gen/chan_gate.sch build/gen/env_cmp.sch

build/gen/ota_core.sch: xschem/ota_core_gen.py xschem/sheet.py
	@mkdir -p build/gen
	$(PYTHON) $< $@

build/gen/peak_hold.sch: xschem/peak_hold_gen.py xschem/sheet.py
	@mkdir -p build/gen
	$(PYTHON) $< build/gen

build/gen/mirror_div4.sch: xschem/mirror_gen.py xschem/sheet.py
	@mkdir -p build/gen
	$(PYTHON) $< build/gen

build/gen/bias_tree.sch: xschem/bias_gen.py xschem/sheet.py
	@mkdir -p build/gen
	$(PYTHON) $< build/gen

build/gen/chan_gate.sch: xschem/chan_gate_gen.py xschem/sheet.py
	@mkdir -p build/gen
	$(PYTHON) $< $@

build/gen/env_cmp.sch: xschem/env_cmp_gen.py xschem/sheet.py
	@mkdir -p build/gen
	$(PYTHON) $< $@

# ---------------------------------------------------------------- layout
# Magic runs in build/layout, so its own output stays out of the tree. It
# exits with 0 after a script error, so only a fresh GDS counts as success.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

MIRRORS    := mirror_div1 mirror_div2 mirror_div4 mirror_div8
HOLDS      := peak_hold peak_hold_500 peak_hold_2k
TREES      := bias_tree bias_bank

layout: core-layout mirror-layout hold-layout bias-layout

# Each family has its own target, so a fault's build redraws its family alone.
core-layout: build/layout/ota_core.gds

mirror-layout: $(MIRRORS:%=build/layout/%.gds)

hold-layout: $(HOLDS:%=build/layout/%.gds)

bias-layout: $(TREES:%=build/layout/%.gds)

# Magic run of one cell's script, its log beside the GDS, $(1) the cell and
# $(2) any variables the script reads
define draw_cell
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(2) magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
	  < /dev/null > $(1).log 2>&1 || { tail -20 $(1).log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/$(1).log; exit 1; }
endef

build/layout/ota_core.gds: layout/ota_core.tcl layout/primitives.tcl
	$(call draw_cell,ota_core)

# mirror.tcl draws the division that it is given in DIVISION
build/layout/mirror_div%.gds: layout/mirror.tcl layout/primitives.tcl
	$(call draw_cell,mirror_div$*,DIVISION=$*)

# peak_hold.tcl and bias.tcl draw the cell that they are given in CELL
$(HOLDS:%=build/layout/%.gds): build/layout/%.gds: layout/peak_hold.tcl layout/primitives.tcl
	$(call draw_cell,$*,CELL=$*)

$(TREES:%=build/layout/%.gds): build/layout/%.gds: layout/bias.tcl layout/primitives.tcl
	$(call draw_cell,$*,CELL=$*)

# pictures for the documents, drawn by KLayout's Python module
layout-png: doc/ota_core_layout.png doc/mirror_layout.png doc/peak_hold_layout.png doc/bias_layout.png

doc/ota_core_layout.png: build/layout/ota_core.gds layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py $@ $<

doc/mirror_layout.png: $(MIRRORS:%=build/layout/%.gds) layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py $@ $(MIRRORS:%=build/layout/%.gds)

doc/peak_hold_layout.png: $(HOLDS:%=build/layout/%.gds) layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py $@ $(HOLDS:%=build/layout/%.gds)

doc/bias_layout.png: $(TREES:%=build/layout/%.gds) layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py $@ $(TREES:%=build/layout/%.gds)

# ---------------------------------------------------------------- channel model
# OpenVAF compiles each Verilog-A law into an OSDI library for ngspice.
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	@command -v openvaf >/dev/null || { echo "error: openvaf is not on PATH"; exit 1; }
	openvaf $< -o $@

# ---------------------------------------------------------------- design sweeps
ratio-sweep: build/xschem/ota_core.spice
	$(PYTHON) sweeps/ratio_sweep.py

# g_ds kink of pfet_01v8 and the Gm cusp that it gives at zero, outside CI
kink: build/xschem/bias_tree.spice build/xschem/ota_core.spice build/xschem/mirror_div2.spice
	$(PYTHON) sweeps/pfet_kink.py

# leak stack current against length and unit width at the bank corners, outside CI
leak-stack: build/xschem/bias_bank.spice
	$(PYTHON) sweeps/leak_stack.py

# shortest bench of each block at the crossings, outside CI, on the extracted
# core and again on the schematic, then the model bench and an overload tone
# on the extracted core
crossings: netlists layout model
	$(PYTHON) sweeps/crossings.py
	$(PYTHON) sweeps/crossings.py --schematic
	$(PYTHON) sweeps/crossings.py --model

# share of bp in env through the peak OTA, from the bank's 1 kHz tone at
# fast_hot, outside CI
env-coupling: netlists layout
	$(PYTHON) sweeps/env_coupling.py

# envelope against tone frequency and amplitude on the model, outside CI,
# with transistor runs at tt to compare
model-records: netlists generated layout model
	$(PYTHON) sweeps/model_records.py

# ---------------------------------------------------------------- datasheet plots
# Every signoff sim empties its own run folder first, so each run is copied
# into build/plots with its commit before the next one starts.
PLOT_RUNS := ac/tt ac/slow_cold ac/fast_hot gm/tt gm/slow_cold gm/fast_hot burst/tt \
             model/tt model/slow_cold model/fast_hot
VENV      := build/venv

# The envelope plot reads the tables that sweeps/model_records.py leaves in
# build/records, so they are looked for before the runs start.
plots: netlists generated layout model $(VENV)/installed
	@test -s build/records/envelope_frequency.txt || \
	  { echo "error: no build/records/envelope_frequency.txt, written by sweeps/model_records.py"; exit 1; }
	@for run in $(PLOT_RUNS); do \
	  bench=$${run%/*}; corner=$${run#*/}; \
	  dirty=$$(git status --porcelain); \
	  stamp="$$(git rev-parse --short HEAD)$${dirty:+ with uncommitted changes}"; \
	  signoff sim signoff/duiband.toml $$bench --corner $$corner -j 2 || exit 1; \
	  rm -rf build/plots/$$run && mkdir -p build/plots/$$run || exit 1; \
	  cp -r build/signoff/duiband.sim.$$bench/spec/$$bench/$$corner/. build/plots/$$run/ || exit 1; \
	  echo "$$stamp" > build/plots/$$run/commit; \
	done
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python doc/plots.py build/plots build/records doc

$(VENV)/installed:
	python3 -m venv $(VENV) && $(VENV)/bin/pip install matplotlib numpy
	@touch $@

# ---------------------------------------------------------------- tests and sign-off
test: netlists generated
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# bash's time gives each configuration's wall time and the CPU time of all
# its runs, which a 2-core machine turns into wall time.
signoff: netlists generated layout model
	@for config in $(CONFIGS); do \
	  TIMEFORMAT="sign-off time of $$config: %0R s wall, %0U s user, %0S s sys"; \
	  time signoff run $$config || exit 1; \
	done

# whole channel, tone bursts at the typical corner; every leaf is drawn, so
# the layouts are built too
burst: netlists layout
	signoff sim signoff/duiband.toml burst --corner tt

clean:
	rm -rf build
