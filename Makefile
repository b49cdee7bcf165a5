# ------------------------------------------------------------------------------
# Makefile   ZINAP build, main job and tests
# ------------------------------------------------------------------------------
CONFIG  := signoff/zinap.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNERS := tt ss_cold ff_hot

.PHONY: program test unit signoff checks tables clean

# main job: the example program at typical, C against IN
program:
	signoff sim $(CONFIG) program --corner tt

# everything CI runs
test: unit signoff

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# own checks at the three corners: multiplier ratio and compare signs
checks:
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) multiplier --corner $$corner || exit 1; \
	    signoff sim $(CONFIG) compare --corner $$corner || exit 1; \
	done

# sizing tables (tables/*.txt)
tables: $(PYTHON)
	$(PYTHON) tables/make_tables.py

$(PYTHON):
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir numpy pytest

clean:
	rm -rf build
