# lectrimladder: make targets. Python and pytest come from the venv that
# .ci/run makes (VENV); `make test` is the whole check that CI runs.
VENV ?= build/venv
PY := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/lectrimladder.toml
BENCHES := func trim im3 noise supply cmloop startup

.PHONY: venv test pytest signoff typical plots ladder gmid blocks crossings clean

venv: $(PY)
$(PY):
	/usr/bin/python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt

# The whole check: the project's tests, then signoff on every configuration,
# then the list of what is not met yet.
test: venv pytest signoff
	@echo "== signoff/pending"; cat signoff/pending

pytest: venv
	$(PY) -m pytest -q tests

signoff: venv
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

# The main job: the filter on transistors at typical, every bench, its results
# table (build/signoff/lectrimladder.sim.*/spec/table.md) and the datasheet plots.
typical: venv plots
	@set -e; for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt; done

plots: venv
	$(PY) tools/spicerun.py benches/blocks/ac.sp --corner tt > /dev/null
	$(PY) tools/spicerun.py benches/noise.sp --corner tt > /dev/null
	$(PY) tools/datasheet_plots.py

# Regenerate top/ladder.sp from the cells' loading at tt.
ladder: venv
	$(PY) tools/spicerun.py benches/blocks/node_caps.sp --corner tt > /dev/null
	$(PY) tools/gen_ladder.py

gmid: venv
	$(PY) tools/spicerun.py benches/blocks/gmid.sp --corner tt > /dev/null
	$(PY) tools/gmid.py

# Block benches at the three corners of the lock.
blocks: venv
	@set -e; for d in ota_gm dac; do for c in tt slow fast; do \
	  echo "== $$d $$c"; $(PY) tools/spicerun.py benches/blocks/$$d.sp --corner $$c > build/$$d.$$c.log; done; done

clean:
	rm -rf build/blocks build/signoff build/gmid
