# onepeak build

PYTHON ?= python3
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG := signoff/onepeak.toml
CORE_CONFIG := signoff/onepeak_core.toml
PYTHON_EXE ?= /opt/eda/bin/python3
WHOLE_BENCHES := function ac noise hd3 ipd power op sparam tia_loop dc_loop startup psrr user jopt

.PHONY: all setup test pytest signoff pending clean

# main job: the whole circuit at tt, with the drawn core extracted
all: setup layout
	@for bench in $(WHOLE_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

setup: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: pytest signoff pending

pytest: setup
	python3 -m pytest -q tests

signoff: setup layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# upper -3 dB frequency at slow_hot against capacitance added at in, extracted and schematic core
.PHONY: cin_sweep
cin_sweep: setup layout
	signoff sim $(CONFIG) ac --corner slow_hot --samples 0 --at cin_extra=0,25e-15,50e-15 | tee build/cin_sweep.log
	signoff sim $(CONFIG) ac --corner slow_hot --samples 0 --at cin_extra=0,25e-15,50e-15 --schematic | tee -a build/cin_sweep.log

# HD3 over mismatch on the schematic core at every corner, beside the signoff run's extracted core
HD3_CORNERS := tt slow_cold slow_hot fast_cold fast_hot
.PHONY: hd3_schematic
hd3_schematic: setup
	@rm -f build/hd3_schematic.log; mkdir -p build; failed=0; \
	for corner in $(HD3_CORNERS); do \
	  signoff sim $(CONFIG) hd3 --corner $$corner --schematic --out build/signoff/hd3_schematic \
	    > build/hd3_schematic.$$corner.log 2>&1 || { echo "failed: hd3 at $$corner" >> build/hd3_schematic.log; failed=1; }; \
	  grep -E '^row (hd3|hd3_mismatch|hd3_margin|q1_swing),' build/hd3_schematic.$$corner.log >> build/hd3_schematic.log \
	    || { echo "failed: no hd3 rows at $$corner" >> build/hd3_schematic.log; failed=1; }; \
	done; \
	cat build/hd3_schematic.log; \
	if grep -qE 'failed|missed|not measured' build/hd3_schematic.log; then failed=1; fi; exit $$failed

# datasheet plots in doc/, from the extracted core at the corners that each shows
.PHONY: plots
plots: setup layout
	python3 -m onepeak.plots

# drawn core cell
.PHONY: layout
layout:
	$(PYTHON_EXE) layout/onepeak_core.py

# crossed corners, outside CI: block testbenches and the whole circuit's op and ac at each
CROSSED_CORNERS := slow_cold_high fast_hot_low slow_fast_passives_cold slow_fast_passives_hot \
  fast_slow_passives_cold fast_slow_passives_hot slow_mos_fast_hbt fast_mos_slow_hbt skew_sf_cold skew_fs_hot
.PHONY: crossed
crossed: setup layout
	@rm -f build/crossed.log; failed=0; \
	for corner in $(CROSSED_CORNERS); do \
	  for bench in core bias opamp op ac; do \
	    signoff sim benches/crossed.toml $$bench --corner $$corner --samples 0 >> build/crossed.log 2>&1 \
	      || { echo "failed: $$bench at $$corner" | tee -a build/crossed.log; failed=1; }; \
	  done; \
	done; \
	grep -E '^(core|bias|opamp|op|ac) |^row |^failed' build/crossed.log; exit $$failed

# two-tone intermodulation, outside CI: tt, and slow_hot where HD3 is worst
.PHONY: two_tone
two_tone: setup layout
	@rm -f build/two_tone.log; \
	for corner in tt slow_hot; do \
	  start=$$(date +%s); \
	  { signoff sim benches/two_tone.toml two_tone --corner $$corner 2>&1 \
	    || echo "failed: two_tone at $$corner"; } | tee -a build/two_tone.log; \
	  echo "two_tone at $$corner took $$(($$(date +%s) - start)) s" | tee -a build/two_tone.log; \
	  cat build/signoff/two_tone.sim.two_tone/spec/two_tone/$$corner/post.log >> build/two_tone.log; \
	done; \
	! grep -q '^failed' build/two_tone.log

# balanced-mode HD2 and HD3 over mismatch, outside CI, at the corners beside the row's slow_hot
DIFF_BALANCED_CORNERS := tt slow_cold fast_cold fast_hot
.PHONY: diff_balanced
diff_balanced: setup layout
	@rm -f build/diff_balanced.log; mkdir -p build; failed=0; \
	for corner in $(DIFF_BALANCED_CORNERS); do \
	  signoff sim $(CONFIG) diff_balanced --corner $$corner --out build/signoff/diff_balanced \
	    > build/diff_balanced.$$corner.log 2>&1 || { echo "failed: diff_balanced at $$corner" >> build/diff_balanced.log; failed=1; }; \
	  grep -E '^row diff_balanced_hd[23],' build/diff_balanced.$$corner.log >> build/diff_balanced.log \
	    || { echo "failed: no diff_balanced rows at $$corner" >> build/diff_balanced.log; failed=1; }; \
	done; \
	cat build/diff_balanced.log; \
	if grep -qE 'failed|missed|not measured' build/diff_balanced.log; then failed=1; fi; exit $$failed
