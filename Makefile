# jalthermosc: the chip team's commands (the specification, section "The request").
# Every row is judged by `signoff` (a tool this project needs; see README): only SIGNOFF PASS is
# signed off. Work files go to build/ (never committed).

CONFIG := signoff/jalthermosc.toml
PYTHON ?= python3
FDC_VVP := build/fdc/jts_fdc.vvp
JOBS ?= 4

.PHONY: typ corners mc lshift-mc layout model fdc fdc-sim datasheet test

# The converter's RTL compiled for ngspice's d_cosim (Icarus); jts_top.spice loads it.
$(FDC_VVP): rtl/jts_fdc.sv rtl/jts_fdc_lut.svh
	mkdir -p $(dir $@)
	iverilog -g2012 -I rtl -o $@ rtl/jts_fdc.sv

fdc-sim: $(FDC_VVP)

# The whole macro at typical, 1.8 V, 27 C: enable, wake, one conversion against 32.768 kHz.
typ: $(FDC_VVP)
	signoff sim $(CONFIG) macro --corner tt

# Fixed-seed mismatch of the oscillator and header, 30 samples, at every corner.
mc:
	signoff sim $(CONFIG) mc --corner ss_cold --samples 30
	signoff sim $(CONFIG) mc --corner tt --samples 30
	signoff sim $(CONFIG) mc --corner ff_hot --samples 30

# The level shifter under mismatch, outside CI (design review F1): 200 fixed-seed samples of the
# analog top at ss and ff, 0 and 70 C, 1.8 V, each counting OSC's edges against the ring's.
# Then the same run at reltol 1e-4, and the two compared (same edges, frequency within 0.01 %).
lshift-mc:
	signoff run signoff/lshift_mc.toml -j $(JOBS)
	signoff run signoff/lshift_mc.toml -j $(JOBS) -D reltol=1e-4 --out build/signoff/lshift_mc_reltol_1e-4
	$(PYTHON) benches/lshift_mc_compare.py build/signoff/lshift_mc build/signoff/lshift_mc_reltol_1e-4

# The tests: the measurement package's, then every check of the sign-off configuration.
test: $(FDC_VVP)
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

# Commands of the specification not built yet: each stands in signoff/pending.
corners layout model fdc datasheet:
	@echo "make $@: not built yet (signoff/pending lists it)" >&2
	@exit 2
