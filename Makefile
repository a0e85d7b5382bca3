# lectrimladder: make targets. Python and pytest come from the venv that
# .ci/run makes (VENV); `make test` is the whole check that CI runs.
VENV ?= build/venv
PY := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/lectrimladder.toml
BENCHES := func trim im3 noise supply cmloop startup model trim_r1 noise_r1 supply_r1 cmloop_r1 model_r1
OPENVAF ?= openvaf
MODEL_OSDI := build/model/ota_gmc.osdi

.PHONY: venv test pytest signoff typical outside-ci plots ladder gmid blocks crossings mismatch model-records im3-record model fault-model clean

venv: $(PY)
$(PY):
	/usr/bin/python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt

# The whole check: the project's tests, then signoff on every configuration,
# then the list of what is not met yet.
test: venv layout $(MODEL_OSDI) pytest signoff
	@echo "== signoff/pending"; cat signoff/pending

pytest: venv
	$(PY) -m pytest -q tests

signoff: venv $(MODEL_OSDI)
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

# The main job: every bench once at typical, 3.3 V and 27 C, side by side
# with one run folder a worker, and its results table
# (build/signoff/typical/spec/table.md); func_r1 and startup_r1 from the
# outside configuration. The mismatch seeds and the held supply and
# temperature grid are left to `make test`.
typical: venv layout $(MODEL_OSDI)
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --at vdd=3.3 --at temp=27 --out build/signoff/typical
	signoff sim signoff/lectrimladder_iq.toml iq --corner tt --samples 0 --out build/signoff/typical_iq
	signoff sim $(OUTSIDE) func_r1 startup_r1 --corner tt --samples 0 --out build/signoff/typical_outside

# The rows that CI leaves out for its 30 minutes and 180 core-minutes (design
# review R18, plan section 12): the rng = 1 code held over the supply and
# temperature grid, IM3 at rng = 1 at codes 0, 16 and 31, the mode change,
# and start-up and the transient function at rng = 1, at the three corners.
# Tables in build/signoff/outside/spec/table.md.
OUTSIDE := signoff/outside/lectrimladder_outside.toml
outside-ci: venv layout $(MODEL_OSDI)
	signoff sim $(OUTSIDE) trim_r1 im3_r1_ends modechange func_r1 startup_r1 --corner tt,slow,fast --samples 0 --out build/signoff/outside

# The datasheet's plots from the last whole signoff run of $(CONFIG), and the
# output noise by device at tt (noise_parts, extracted and schematic).
plots: venv layout
	$(PY) tools/spicerun.py benches/blocks/noise_parts.sp --corner tt --extracted > /dev/null
	$(PY) tools/spicerun.py benches/blocks/noise_parts.sp --corner tt \
	  --out build/blocks/noise_parts.tt.schematic > /dev/null
	$(PY) tools/datasheet_plots.py

# Regenerate top/ladder.sp from the extracted leaves' loading at tt and the
# drawn macro's wiring: draw, extract, regenerate, until no cap moves by more
# than half a percent (tools/cap_passes.py prints each pass).
ladder: venv layout
	signoff extract $(CONFIG)
	$(PY) tools/spicerun.py benches/blocks/node_caps.sp --corner tt --extracted > /dev/null
	$(PY) tools/cap_passes.py

gmid: venv
	$(PY) tools/spicerun.py benches/blocks/gmid.sp --corner tt > /dev/null
	$(PY) tools/gmid.py

# Block benches at the three corners of the lock.
blocks: venv
	@set -e; for d in ota_gm dac; do for c in tt slow fast; do \
	  echo "== $$d $$c"; $(PY) tools/spicerun.py benches/blocks/$$d.sp --corner $$c > build/$$d.$$c.log; done; done

# Crossings of the ranges, outside CI: each block's shortest bench and the
# macro's, at five more corners (signoff/crossings/crossings.toml). Each bench
# has its own run folder, so the benches run side by side and the corners one
# after another; the trim bench, which fills the cores itself, runs last.
# opcheck probes the ota's devices by name, so it runs on the schematic.
CROSSINGS := x_ss_cold_lowv x_ff_hot_lowv x_ss_cold_highv x_ss_bcs x_ff_wcs
CROSSING_BENCHES := ota_cell cmfb_cell dac_cell bias_cell buffer_cell opcheck func cmloop startup
CROSSING_RUN = for c in $(CROSSINGS); do \
	  view=; [ $$b = opcheck ] && view=--schematic; \
	  signoff sim signoff/crossings/crossings.toml $$b --corner $$c --samples 0 $$view \
	    > build/crossings/$$c.$$b.log 2>&1 || echo "$$c $$b: exit $$?" >> build/crossings/failed.$$b; \
	  echo "   done $$c $$b"; done
crossings: venv layout $(MODEL_OSDI)
	@rm -rf build/crossings; mkdir -p build/crossings
	@for b in $(CROSSING_BENCHES); do ($(CROSSING_RUN)) & done; wait
	@b=trim; $(CROSSING_RUN)
	@cat build/crossings/*.log
	@if cat build/crossings/failed.* 2>/dev/null; then echo "== runs above failed"; exit 1; fi

# startup, cmloop and im3 over the 20 mismatch seeds at tt, outside CI; each
# seed's figure in build/mismatch/BENCH.seeds.
MISMATCH_BENCHES := startup cmloop im3
mismatch: venv layout $(MODEL_OSDI)
	@rm -rf build/mismatch; mkdir -p build/mismatch
	@failed=; for b in $(MISMATCH_BENCHES); do echo "== $$b"; \
	  signoff sim $(CONFIG) $$b --corner tt --samples 20 > build/mismatch/$$b.log 2>&1 || failed="$$failed $$b"; \
	  cat build/mismatch/$$b.log; \
	  $(PY) tools/seeds.py build/signoff/lectrimladder.sim.$$b/spec/$$b > build/mismatch/$$b.seeds \
	    || failed="$$failed $$b(seeds)"; \
	  cat build/mismatch/$$b.seeds; done; \
	if [ -n "$$failed" ]; then echo "== mismatch runs failed:$$failed"; exit 1; fi

# Records too long for CI, on the ota model fitted on the extracted ota and
# cmfb: the edge at every code and corner, IM3 against tone frequency and
# amplitude. Tables in build/model/records, plots in doc/.
model-records: venv layout model
	$(PY) tools/model_records.py

# IM3 against tone frequency on the transistors (extracted leaves) and on the
# model, at each corner's own supply and temperature and the code trimmed at
# 3.3 V, 27 C; build/im3_record/im3_record.txt and doc/im3_record.png.
im3-record: venv layout $(MODEL_OSDI)
	signoff extract $(CONFIG)
	$(PY) tools/im3_record.py

# The ota's planted R1 slip under the model, outside CI: the model bench at tt
# on a copy of the committed tree with tests/faults/ota_r1_half.patch applied,
# then on the tree itself. Each prints its fitted Gm and the model's edge.
FAULT_COPY := build/fault/ota_r1_half
fault-model: venv layout $(MODEL_OSDI)
	@rm -rf $(FAULT_COPY); mkdir -p $(FAULT_COPY)/build
	git archive HEAD | tar -x -C $(FAULT_COPY)
	cd $(FAULT_COPY) && git apply tests/faults/ota_r1_half.patch
	ln -s $(abspath $(VENV)) $(FAULT_COPY)/build/venv
	ln -s $(abspath $(LAYOUT_VENV)) $(FAULT_COPY)/build/venv-layout
	$(MAKE) -C $(FAULT_COPY) layout model
	cd $(FAULT_COPY) && signoff sim $(CONFIG) model --corner tt | tee model_fault.log
	signoff sim $(CONFIG) model --corner tt | tee $(FAULT_COPY)/model_product.log

# The ota's Verilog-A model, compiled for ngspice; signoff loads it
# ([spice] osdi) and tools/spicerun.py once it is built.
model: $(MODEL_OSDI)
$(MODEL_OSDI): model/ota_gmc.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# Layouts: each layout/CELL.py draws build/layout/CELL.gds from cells/CELL.sp
# with the kit's PCells (klayout module of PYTHON_EXE, plus gdstk).
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
LAYOUT_VENV := build/venv-layout
LAYOUT_PY := $(LAYOUT_VENV)/bin/python
LAYOUT_CELLS := $(filter-out png kit caps lectrimladder,$(basename $(notdir $(wildcard layout/*.py))))
LEAF_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
MACROS := lectrimladder lectrimladder_iq
.PHONY: layout layout-venv layout-png

layout: $(LEAF_GDS) $(MACROS:%=build/layout/%.gds)

layout-venv: $(LAYOUT_PY)
$(LAYOUT_PY):
	$(PYTHON_EXE) -m venv --system-site-packages $(LAYOUT_VENV)
	$(LAYOUT_PY) -m pip install -q --disable-pip-version-check gdstk

# Each build gets its own TMPDIR: the kit's PCell library writes and removes
# a fixed file name in the temporary folder, so two builds at once (the
# faults of signoff/ota.toml) can delete each other's.
build/layout/%.gds: layout/%.py layout/kit.py cells/%.sp | $(LAYOUT_PY)
	@tmp=$$(mktemp -d); \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$$tmp $(LAYOUT_PY) $<; \
	rc=$$?; rm -rf $$tmp; exit $$rc

# The macro (and its LEF beside it) from the five leaves' GDS and the caps of
# top/ladder.sp, so a leaf's fault reaches the macro that the rows simulate.
$(MACROS:%=build/layout/%.gds): build/layout/%.gds: layout/lectrimladder.py layout/caps.py layout/kit.py \
  top/lectrimladder.sp top/iq.sp top/ladder.sp $(LEAF_GDS) | $(LAYOUT_PY)
	@tmp=$$(mktemp -d); \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$$tmp $(LAYOUT_PY) layout/lectrimladder.py $*; \
	rc=$$?; rm -rf $$tmp; exit $$rc

# Layout pictures for the datasheet.
layout-png: $(LAYOUT_CELLS:%=doc/%_layout.png) $(MACROS:%=doc/%_layout.png)
# long cells are cut into strips stacked one under the other
STRIPS_buffer := 1
STRIPS_dac := 1
STRIPS_cmfb := 1
STRIPS_lectrimladder := 1
STRIPS_lectrimladder_iq := 1
doc/%_layout.png: build/layout/%.gds layout/png.py | $(LAYOUT_PY)
	$(LAYOUT_PY) layout/png.py $* $(or $(STRIPS_$*),2)

clean:
	rm -rf build/blocks build/signoff build/gmid build/model
