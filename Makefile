# Holvex column readout

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias switch_boot ota comparator clockgen frontend integrator1 integrator2
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist deps read test signoff check figures scaling blocks crossings offset-shortcut model-static model-linearity decimator decimator-flow layout layout-gds capm-shield layout-switch layout-ota layout-mim clean

all: netlist

netlist: $(NETLISTS)

# One subcircuit a file: xschem also writes every child it descends into, and
# signoff supplies the leaves itself, so only the top subcircuit is kept.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/xschem/raw -N $*.spice $<
	awk -v top=$* 'tolower($$1) == ".subckt" { keep = ($$2 == top) } keep; tolower($$1) == ".ends" { keep = 0 }' \
	  build/xschem/raw/$*.spice > $@
	@grep -qi '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# Python packages that the benches and tests import, where missing.
deps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# The column's main job: a read of the five pixel gaps at tt, which prints
# the windowed densities against the expected ones. A missed row is printed
# and named, and only a read that could not run fails.
READ_ROWS := read_typical read_linearity model_agreement

read: deps netlist build/xschem/frontend_drawn.spice layout-gds
	@mkdir -p build/logs; rm -rf build/signoff/read
	signoff sim signoff/column.toml column_read --corner tt --out build/signoff/read 2>&1 | tee build/logs/read.log
	PYTHONPATH=python $(PYTHON) -m holvex.read_summary build/signoff/read build/logs/read.log $(READ_ROWS)

test: deps netlist
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

# Every configuration, whole, all at once; the pending list is printed first.
# The column runs six jobs (its read's three corners share their gap slots,
# and three other benches run beside them); a drawn block's configuration
# runs two, on the cores that the column's read leaves at its end.
signoff: netlist build/xschem/frontend_drawn.spice layout-gds
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@mkdir -p build/logs
	@jobs=""; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  case $$name in column) parallel=6 ;; *) parallel=2 ;; esac; \
	  signoff run -j $$parallel $$config >build/logs/signoff.$$name.log 2>&1 & \
	  jobs="$$jobs $$!:$$name"; \
	done; \
	status=0; \
	for job in $$jobs; do \
	  wait $${job%%:*} || status=1; \
	  cat build/logs/signoff.$${job#*:}.log; \
	done; \
	exit $$status

check: test signoff

# The datasheet's plots from the run folders of the last `make signoff`
# (or a CI run's copy: make figures RUN=path/build/signoff/column).
RUN ?= build/signoff/column

figures:
	PYTHONPATH=python $(PYTHON) -m holvex.figures $(RUN) --out doc

scaling:
	PYTHONPATH=python $(PYTHON) -m holvex.scaling

# Block benches outside CI, one corner a run; their figures are recorded in
# doc/block_benches.rst.
BLOCK_RUNS := switch_ron:ss_cold switch_ron:tt switch_stress:ff_hot switch_closing:ff_hot clockgen_timing:ff_hot clockgen_timing:ss_cold \
  comparator_resolve:ss_cold comparator_resolve:ff_hot cold_start:ss_cold cold_start:ss_cold_cap_low

blocks: netlist
	@for run in $(BLOCK_RUNS); do \
	  signoff sim benches/blocks.toml $${run%%:*} --corner $${run##*:} || exit 1; \
	done

# Each block's shortest bench at the crossings of the specification's ranges:
# slow and cold with low MIM, and fast and hot at 1.62 V with high MIM. The
# front end's transfer also runs at its own worst crossing, slow and hot at
# 1.98 V with low MIM.
CROSSINGS := ss_cold_cap_low ff_hot_low_supply
CROSSING_BENCHES := switch_ron switch_stress clockgen_timing comparator_resolve cold_start fe_transfer fe_loop

crossings: netlist
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/blocks.toml $$bench --corner $$corner --out build/signoff/crossing.$$bench.$$corner || exit 1; \
	  done; \
	done
	signoff sim benches/blocks.toml fe_transfer --corner ss_hot_high_supply --out build/signoff/crossing.fe_transfer.ss_hot_high_supply

# column_offset's front end and integrator 1 against the whole column read
# with the pixel equal to Cref, at the same three mismatch seeds.
SHORTCUT_SAMPLES := 3

offset-shortcut: netlist
	signoff sim benches/blocks.toml column_offset --corner tt --samples $(SHORTCUT_SAMPLES) --out build/signoff/shortcut.offset
	signoff sim benches/blocks.toml zero_read --corner tt --samples $(SHORTCUT_SAMPLES) --out build/signoff/shortcut.read

# MODEL
# The model from each corner's block runs: its densities at the read's five
# gaps, and the full linearity over the pixel range, recorded in
# doc/model.rst. One corner a run, two simulations at a time.
MODEL_CORNERS := tt ss_cold ff_hot

model-static: netlist
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim benches/blocks.toml model_static --corner $$corner --out build/signoff/model_static.$$corner || exit 1; \
	done

model-linearity: netlist
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim benches/blocks.toml model_linearity --corner $$corner --out build/signoff/model_linearity.$$corner || exit 1; \
	done

# DECIMATOR
# The RTL benches and the routed flow as CI runs them, after a lint.
decimator:
	verilator --lint-only -Wall rtl/decimator.sv
	verif/decimator_bench.sh
	verif/decimator_reset.sh

decimator-flow:
	flow/decimator.sh

# LAYOUT
# The front end as one flat cell: Magic and KLayout DRC, and netgen LVS
# against its netlist without the estimated wire loads, which LVS refuses.
layout: build/xschem/frontend_drawn.spice
	layout/check_cell.sh frontend build/xschem/frontend_drawn.spice

# Stand-in for the kit's MIM extraction (doc/failures/mim_top_plate.rst):
# the front end's pin-to-pin couplings from an extraction in which capm
# shields metal4 from metal3, and the column's offset and read rows on it at
# tt. Outside CI.
capm-shield: netlist build/xschem/frontend_drawn.spice layout-gds
	layout/capm_shield.sh
	signoff sim benches/capm_shield.toml fe_transfer --corner tt --out build/signoff/capm_shield.fe_transfer
	signoff sim benches/capm_shield.toml column_offset --corner tt --samples 20 --out build/signoff/capm_shield.column_offset
	signoff sim benches/capm_shield.toml column_read --corner tt --out build/signoff/capm_shield.column_read

# The drawing alone, which signoff judges and a planted layout fault redraws.
layout-gds:
	@mkdir -p build/layout
	CELL=frontend magic -dnull -noconsole -rcfile $(MAGICRC) layout/check_cell.tcl </dev/null >build/layout/frontend_magic.log 2>&1
	@grep -q '^frontend Magic DRC errors: ' build/layout/frontend_magic.log || { echo "Magic did not finish, see build/layout/frontend_magic.log"; exit 1; }

doc/layout_frontend.png: layout/plot_layout.py $(wildcard layout/*.tcl)
	$(MAKE) layout-gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/frontend.gds $@ 1200

build/xschem/frontend_drawn.spice: build/xschem/frontend.spice build/xschem/ota.spice build/xschem/switch_boot.spice
	{ echo "* frontend, ota and switch_boot without their ideal capacitors, written by make from build/xschem"; \
	  awk '!/^[cC]/' $^; } > $@

# The bootstrapped switch alone, with Magic and KLayout DRC and netgen LVS
# against its schematic; outputs in build/layout/.
layout-switch: build/xschem/switch_boot.spice
	layout/check_cell.sh switch_boot build/xschem/switch_boot.spice

# The OTA with its four switches alone in a cell, checked the same way.
layout-ota: build/xschem/ota.spice build/xschem/switch_boot.spice
	layout/check_cell.sh ota build/xschem/ota.spice build/xschem/switch_boot.spice

# MIM ARRAYS
# The front end's MIM array and its output load, each alone in a cell: Magic
# DRC, GDS, extraction, netgen LVS against the references in layout/ (which
# must match the schematic) and the kit's KLayout deck on one thread.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_DECK := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
MIM_CELLS := mim_array mim_load

layout-mim: build/xschem/frontend.spice
	@mkdir -p build/layout/reference
	$(PYTHON) layout/mim_reference.py build/xschem/frontend.spice build/layout/reference
	@for cell in $(MIM_CELLS); do \
	  diff -u layout/$$cell.spice build/layout/reference/$$cell.spice || { echo "layout/$$cell.spice is out of date"; exit 1; }; \
	done
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/check_mim_array.tcl </dev/null >build/layout/magic.log 2>&1 || \
	  { grep -E 'magic_drc|^  |check_mim' build/layout/magic.log; exit 1; }
	@grep -E 'centre|centroid| pin |size|magic_drc' build/layout/magic.log
	@for cell in $(MIM_CELLS); do \
	  netgen -batch lvs "build/layout/$$cell.spice $$cell" "layout/$$cell.spice $$cell" \
	    layout/lvs_setup.tcl build/layout/$$cell.lvs </dev/null >build/layout/$$cell.netgen.log 2>&1; \
	  if grep -q 'Final result: Circuits match uniquely' build/layout/$$cell.lvs && \
	     ! grep -q 'Property errors' build/layout/$$cell.lvs; then \
	    echo "$$cell lvs match"; \
	  else \
	    echo "$$cell lvs fails, see build/layout/$$cell.lvs"; exit 1; \
	  fi; \
	done
	@for cell in $(MIM_CELLS); do \
	  rm -f build/layout/$$cell.lyrdb; \
	  klayout -b -r $(KLAYOUT_DECK) -rd input=$(CURDIR)/build/layout/$$cell.gds -rd report=$(CURDIR)/build/layout/$$cell.lyrdb \
	    -rd thr=1 -rd feol=true -rd beol=true -rd offgrid=true >build/layout/$$cell.klayout.log 2>&1 || exit 1; \
	  ! grep -n ERROR build/layout/$$cell.klayout.log || exit 1; \
	  $(PYTHON) layout/drc_items.py build/layout/$$cell.lyrdb || exit 1; \
	done

clean:
	rm -rf build
