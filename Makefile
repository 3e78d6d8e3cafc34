# ---------------------------------------------------------------------------
# Makefile    Builds, tests and signs off the mixer
# ---------------------------------------------------------------------------

SIGNOFF ?= signoff

# The tests and tables run in a venv of the system's Python, made by the
# first target that needs it, so a fresh machine needs no set-up of its own.
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv tables layout seqvvp gain test pytest signoff pending if2m crossings plots \
	seqsim seqflow model-crossings iip3check powerup s11 plots-design datasheet clean

all: tables

# venv with the pinned packages
$(VENV)/installed: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

venv: $(VENV)/installed

# gm/ID tables and their plot, from ngspice sweeps
tables: venv
	$(PYTHON) sizing/gmid.py --out sizing/tables --plot doc/plots/gmid.png

# core layout: GDS for the sign-off, its plot, and the well junctions that
# it writes to build/layout/wells.sp (the sign-off compares ip/wells.sp)
layout: venv
	$(PYTHON) layout/core.py --gds build/layout/core.gds --png doc/plots/core_layout.png \
	  --wells build/layout/wells.sp

# the sequencer for the self-test decks, which load it through d_cosim
SEQ_VVP := build/seq/selftest_seq.vvp
$(SEQ_VVP): rtl/selftest_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s selftest_seq rtl/selftest_seq.sv

seqvvp: $(SEQ_VVP)

# main job: the gain bench at typical
gain: layout
	$(SIGNOFF) sim signoff/mixer.toml gain --corner tt

# the project's tests, then sign-off of every configuration
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests sizing

# every configuration is run, side by side so that the core's long well
# bench overlaps the mixer's benches, and the open items are printed
# whatever the verdict; any SIGNOFF FAIL fails the target
signoff: layout seqvvp
	@rm -f build/signoff_*.status; status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/signoff_$$name.log 2>&1; echo $$? > build/signoff_$$name.status ) & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff_$$name.log; \
	  [ "$$(cat build/signoff_$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# true 2 MHz IF against the zero-IF bench, recorded (not in CI)
if2m: layout
	mkdir -p doc/runs
	{ echo "# written by make if2m: signoff sim benches/design.toml if2m --corner tt, schematic"; \
	  $(SIGNOFF) sim benches/design.toml if2m --corner tt --schematic --out build/if2m; } | tee doc/runs/if2m_tt.txt

# each block's shortest bench at the crossings, recorded (not in CI)
CROSSINGS := ss_lowrc_hot,ss_lowrc_cold,ff_highrc_hot,ff_highrc_cold,ff_lowrc_hot_lv
CROSSING_BENCHES := gain bulkgain headroom wellbias stability startup selftest selftest_cases \
	ifbuf_twotone bulkdrv_block envdet_block
crossings: layout seqvvp
	mkdir -p doc/runs
	{ echo "# written by make crossings: signoff sim benches/design.toml at $(CROSSINGS), --samples 0"; \
	  $(SIGNOFF) sim benches/design.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 8 --out build/crossings; \
	  echo; echo "# table"; cat build/crossings/spec/table.md; } | tee doc/runs/crossings.txt

# the model at the crossings, IIP3 at ff with high passives and -40 C among
# them, recorded (not in CI)
model-crossings: layout
	mkdir -p doc/runs
	{ echo "# written by make model-crossings: signoff sim benches/design.toml model at $(CROSSINGS), extracted core"; \
	  $(SIGNOFF) sim benches/design.toml model --corner $(CROSSINGS) --samples 0 -j 5 --out build/model_crossings; \
	  echo; echo "# table"; cat build/model_crossings/spec/table.md; } | tee doc/runs/model_crossings.txt

# the sequencer through the stock flow, then timed at the slow and fast
# corners (results under build/seqflow)
seqflow:
	flow/seqflow.sh

# the datasheet's self-test plot, from the self-test decks at tt
plots: layout seqvvp
	$(SIGNOFF) sim signoff/mixer.toml selftest --corner tt --samples 0 --out build/plots
	$(PYTHON) docgen/plot_selftest.py build/plots/spec/selftest/tt --out doc/plots/selftest_tt.png

# the sequencer's self-checking Icarus bench, in build/seqsim
seqsim:
	sh benches/seqsim.sh

# two-tone IM3 and IIP3 of the whole mixer at -30 and -24 dBm a tone,
# recorded with the model's IIP3 at the same corners (not in CI)
comma := ,
IIP3_CORNERS := tt,ss_cold,ss_hot,ff_hot
IIP3_RECORD  := doc/runs/iip3_twotone.txt
iip3check: layout
	mkdir -p doc/runs
	echo "# written by make iip3check: signoff sim benches/design.toml twotone --corner $(IIP3_CORNERS) --samples 0 -j 4; core extracted from its drawing, ifbuf, envdet and strongarm from their schematics" > $(IIP3_RECORD)
	$(SIGNOFF) sim benches/design.toml twotone --corner $(IIP3_CORNERS) --samples 0 -j 4 --out build/iip3 \
	  > build/iip3.log 2>&1; status=$$?; \
	  for run in build/iip3/spec/twotone/*/; do \
	    echo "== $$run"; cat $$run/post.log 2>/dev/null || echo "no post.log"; \
	  done >> build/iip3.log; \
	  cat build/iip3.log | tee -a $(IIP3_RECORD); exit $$status
	echo "# model.iip3_dbm: signoff sim benches/design.toml model --corner $(IIP3_CORNERS) --samples 0" >> $(IIP3_RECORD)
	$(SIGNOFF) sim benches/design.toml model --corner $(IIP3_CORNERS) --samples 0 -j 4 --out build/iip3_model \
	  > build/iip3_model.log 2>&1; status=$$?; cat build/iip3_model.log | tee -a $(IIP3_RECORD); exit $$status
	echo "# comparison: python3 benches/iip3_compare.py" >> $(IIP3_RECORD)
	python3 benches/iip3_compare.py build/iip3/spec/twotone build/iip3_model/spec/model \
	  $(subst $(comma), ,$(IIP3_CORNERS)) > build/iip3_compare.txt; status=$$?; \
	  cat build/iip3_compare.txt | tee -a $(IIP3_RECORD); exit $$status

# well forward voltage over supply ramps of 10 ns to 4 us, iref enables, a
# supply dip and a ramp under the running LO, at the four corners and the
# crossings, then the start-up bench at the crossings, recorded (not in CI)
POWERUP_CORNERS := tt,ss_cold,ss_hot,ff_hot,$(CROSSINGS)
powerup: layout
	mkdir -p doc/runs
	{ echo "# written by make powerup: signoff sim benches/design.toml powerup --corner $(POWERUP_CORNERS) --samples 0, core extracted"; \
	  $(SIGNOFF) sim benches/design.toml powerup --corner $(POWERUP_CORNERS) --samples 0 -j 4 --out build/powerup; \
	  } | tee doc/runs/powerup.txt
	{ echo; echo "# signoff sim benches/design.toml startup --corner $(CROSSINGS) --samples 0, core extracted"; \
	  $(SIGNOFF) sim benches/design.toml startup --corner $(CROSSINGS) --samples 0 -j 4 --out build/powerup_startup; \
	  } | tee -a doc/runs/powerup.txt

# the datasheet's and the README's results tables and the corner plot, from
# the last sign-off run of the mixer (run after make test, then commit)
RESULTS_RUN := the signoff run of signoff/mixer.toml recorded in doc/runs/signoff_mixer.txt
datasheet: venv
	$(PYTHON) docgen/results_table.py build/signoff/mixer/spec/values.csv --run "$(RESULTS_RUN)"
	$(PYTHON) docgen/plot_corners.py build/signoff/mixer/spec/values.csv --out doc/plots/nf_gain_corners.png
	$(PYTHON) docgen/power_table.py build/signoff/mixer/spec/power/tt --run "$(RESULTS_RUN) (power bench at tt, core extracted)"

# RF port return loss at tt, from .ac with the LO static at its common mode
s11: layout venv
	$(SIGNOFF) sim benches/design.toml s11 --corner tt --samples 0 --out build/s11
	$(PYTHON) docgen/plot_s11.py build/s11/spec/s11/tt --out doc/plots/s11_tt.png

# the design plots at tt: return loss, gain against LO level with the bulk
# drive on and off (with its table), and the well against the LO
GAIN_LO_VPP  := 0.2,0.3,0.4,0.5,0.6,0.8
GAIN_LO_JOBS ?= 3
plots-design: s11
	$(SIGNOFF) sim benches/design.toml gain_lo --corner tt --samples 0 --at lo_vpp=$(GAIN_LO_VPP) \
	  -j $(GAIN_LO_JOBS) --out build/gain_lo
	$(PYTHON) docgen/plot_gain_lo.py build/gain_lo/spec/gain_lo --table doc/runs/gain_vs_lo_tt.txt \
	  --made-by "make plots-design: signoff sim benches/design.toml gain_lo --corner tt --samples 0 --at lo_vpp=$(GAIN_LO_VPP)" \
	  --out doc/plots/gain_vs_lo_tt.png
	$(SIGNOFF) sim benches/design.toml well_lo --corner tt --samples 0 --out build/well_lo
	$(PYTHON) docgen/plot_well.py build/well_lo/spec/well_lo/tt --out doc/plots/well_lo_tt.png

clean:
	rm -rf build
