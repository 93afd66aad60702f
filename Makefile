# jalthermosc: the chip team's commands (the specification, section "The request").
# Every row is judged by `signoff` (a tool this project needs; see README): only SIGNOFF PASS is
# signed off. Work files go to build/ (never committed).

CONFIG := signoff/jalthermosc.toml
CORE_CONFIG := signoff/jts_core.toml
PYTHON ?= python3
# The layout script needs the klayout module (pip package klayout, or the design machines' $PYTHON_EXE).
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
FDC_VVP := build/fdc/jts_fdc.vvp
CORE_GDS := build/layout/jts_core.gds
JOBS ?= 4

CORNERS_OUT := build/corners

.PHONY: py-deps py-test-deps typ corners crossings mc lshift-mc layout layout-gds model model-fit lut resolution fdc fdc-sim fdc-bench flow datasheet test

# The Python packages that the benches, the measurement package and its tests import (numpy; pytest
# for make test), installed for $(PYTHON) where it lacks them, so that a fresh machine needs no
# step of its own.
py-deps:
	@$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q numpy

py-test-deps: py-deps
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q pytest

# The converter's RTL compiled for Icarus: a compile check (the macro bench compiles its own copy
# into its run folder, where jts_top.spice loads it).
$(FDC_VVP): rtl/jts_fdc.sv rtl/jts_fdc_lut.svh
	mkdir -p $(dir $@)
	iverilog -g2012 -I rtl -o $@ rtl/jts_fdc.sv

fdc-sim: $(FDC_VVP)

# The converter's self-checking bench and reset test in Icarus around the real-number model (bench
# fdc, benches/fdc.py: tb/jts_fdc_tb.sv with the product table and with the hand-over test table,
# tb/jts_fdc_reset_tb.sv), judged by the rows fdc_bench, fdc_reset and the project's fdc rows.
fdc-bench: py-deps
	signoff sim $(CONFIG) fdc

# The drawn core: layout/jts_core.py writes its GDS (never committed); every configuration that
# simulates jts_core reads it, since jts_core has a layout key (its extracted netlist is simulated).
$(CORE_GDS): layout/jts_core.py
	@py="$(LAYOUT_PYTHON)"; if ! $$py -c 'import klayout.db' 2>/dev/null; then \
	  echo "$$py has no klayout module: installing the pip package klayout for $(PYTHON)"; \
	  $(PYTHON) -m pip install --no-cache-dir -q klayout && py="$(PYTHON)"; fi; \
	$$py layout/jts_core.py $@

layout-gds: $(CORE_GDS)

# The drawn core's sequence: the drawing, its own sign-off (Magic and KLayout DRC, netgen LVS,
# extraction, the core's row), then the macro's typical run and the mismatch runs on the extracted core.
layout: $(CORE_GDS)
	signoff run $(CORE_CONFIG)
	$(MAKE) typ
	$(MAKE) mc

# The whole macro at typical, 1.8 V, 27 C: enable, wake, one conversion against 32.768 kHz
# (bench macro, benches/macro.py, which compiles the converter's RTL into its run folder). Its
# figures include reading_c, the temperature that firmware reads from the conversion; the bench's
# line that says how that reading was made is printed from its log after the run.
TYP_OUT := build/typ
typ: py-deps $(CORE_GDS)
	signoff sim $(CONFIG) macro --corner tt --out $(TYP_OUT)
	@grep -h '^reading_c:' $(TYP_OUT)/spec/macro/tt/command.log

# The same run at slow, typical and fast (the corners ss_cold, tt, ff_hot: their process and
# passives), each at 1.6 and 2.0 V and at 0 and 70 C: twelve runs, two at a time, each with its
# die's trim words. Their figures go into $(CORNERS_OUT)/corners.md (printed); a run without a
# value stands there as such and fails the target.
corners: py-deps $(CORE_GDS)
	@rc=0; signoff sim $(CONFIG) macro --corner ss_cold,tt,ff_hot --at vdd=1.6,2.0 --at temp=0,70 \
	    -j 2 --out $(CORNERS_OUT) || rc=1; \
	$(PYTHON) benches/macro_table.py $(CORNERS_OUT) > $(CORNERS_OUT)/corners.md || rc=1; \
	cat $(CORNERS_OUT)/corners.md; exit $$rc

# Fixed-seed mismatch of the oscillator and header, 30 samples, at every corner.
mc: py-deps $(CORE_GDS)
	signoff sim $(CONFIG) mc --corner ss_cold --samples 30
	signoff sim $(CONFIG) mc --corner tt --samples 30
	signoff sim $(CONFIG) mc --corner ff_hot --samples 30

# The level shifter under mismatch, outside CI (design review F1): 200 fixed-seed samples of the
# analog top at ss and ff, 0 and 70 C, 1.8 V, each counting OSC's edges against the ring's.
# Then the same run at reltol 1e-4, and the two compared (same edges, frequency within 0.01 %).
lshift-mc: py-deps $(CORE_GDS)
	signoff run signoff/lshift_mc.toml -j $(JOBS)
	signoff run signoff/lshift_mc.toml -j $(JOBS) -D reltol=1e-4 --out build/signoff/lshift_mc_reltol_1e-4
	$(PYTHON) benches/lshift_mc_compare.py build/signoff/lshift_mc build/signoff/lshift_mc_reltol_1e-4

# The crossings beyond the three corners, outside CI: ff at 1.6 V, 70 C and each process with the
# opposite res/cap corner, each block's shortest bench (signoff/crossings.toml).
crossings: py-deps $(CORE_GDS)
	signoff run signoff/crossings.toml -j $(JOBS)

# The tests: the measurement package's, then every check of each sign-off configuration.
test: py-test-deps $(FDC_VVP) $(CORE_GDS)
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

# The real-number model's fit: bench modelfit (the transistors at 5, 20, 35, 50 and 65 C and at 1.6,
# 1.8, 2.0 V at 35 C) at each corner, then model/fit.py writes model/jts_osc_coeffs.svh (committed,
# generated), then `make lut` regenerates the look-up table and trim rule from the new model. Last,
# bench model (in `make test` too) checks the model against the transistors at 0, 27, 70 C: make
# exits non-zero when a row of it is missed (model_s_error is, and stands in signoff/pending), after
# the generated files are written.
MODEL_OUT := build/model
model: model-fit
	$(MAKE) lut
	rm -rf $(MODEL_OUT)-check
	signoff sim $(CONFIG) model --corner ss_cold,tt,ff_hot -j 3 --out $(MODEL_OUT)-check

# The fit alone (make model's first half; the planted fault header_source_narrow's build).
model-fit: py-deps $(CORE_GDS)
	rm -rf $(MODEL_OUT)
	signoff sim $(CONFIG) modelfit --corner ss_cold,tt,ff_hot -j 3 --out $(MODEL_OUT)
	$(PYTHON) model/fit.py $(MODEL_OUT)

# The converter's look-up table and trim rule from the model (rtl/gen_lut.py): writes
# rtl/jts_fdc_lut.svh and rtl/jts_fdc_trim.json (committed, generated) and build/lut/report.md.
# About 20 minutes on one core (the search for each class's groups of dies on the 0.1 C grid).
lut: py-deps
	$(PYTHON) rtl/gen_lut.py --out-dir build/lut

# Bench resolution at every corner (the converter's RTL around the model), as make test runs it.
resolution: py-deps
	rm -rf build/resolution
	signoff sim $(CONFIG) resolution --corner ss_cold,tt,ff_hot -j 3 --out build/resolution

# The datasheet: one whole sign-off run (into build/datasheet/run), then doc/datasheet.py writes
# doc/datasheet.md and its plots from that run's figures (both committed, generated), naming the
# commit and whether the working tree was clean when the run started. matplotlib is installed for
# $(PYTHON) if it lacks it.
DATASHEET_OUT := build/datasheet
datasheet: py-deps $(FDC_VVP) $(CORE_GDS)
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q matplotlib
	mkdir -p $(DATASHEET_OUT)
	@c=$$(git rev-parse HEAD); if [ -z "$$(git status --porcelain)" ]; then k=true; else k=false; fi; \
	  echo "{\"commit\": \"$$c\", \"clean\": $$k}" > $(DATASHEET_OUT)/stamp.json
	signoff run $(CONFIG) --out $(DATASHEET_OUT)/run
	$(PYTHON) doc/datasheet.py $(DATASHEET_OUT)/run $(DATASHEET_OUT)/stamp.json

# The converter through the kit's stock OpenROAD flow on sky130_fd_sc_hd (bench flow): flow/run.sh
# takes rtl/ as it stands through synthesis, floorplan, placement, clock tree and routing into an
# empty build/flow/, then benches/flow.py prints the routed design's DRC and antenna violations,
# the worst slack over the slow and fast corners, unconstrained endpoints, area, leakage and the
# energy of one conversion (8 to 13 minutes of wall time on 2 cores: 8.0 and 12.8 in two runs of
# bench flow on this branch, the detailed router's iterations making most of the difference).
# Phony, like every target named after a folder (flow/), or make finds it up to date and never
# runs it (design review H4).
flow: py-deps
	signoff sim $(CONFIG) flow

# The converter's own proof: its bench and reset test, then its flow.
fdc: fdc-bench flow
