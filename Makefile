# onepeak build

PYTHON ?= python3
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG := signoff/onepeak.toml
WHOLE_BENCHES := function ac noise hd3 ipd power op sparam tia_loop dc_loop startup jopt

.PHONY: all setup test pytest signoff pending clean

# main job: the whole circuit at tt
all: setup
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

signoff: setup
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
