# Nagsteer: `make` runs the sign-off; `make test` runs the known-answer tests and the sign-off.
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR ?= /tmp/nagsteer-pip-cache

.PHONY: all signoff test pytest array

all: signoff

$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $(PY)

signoff: $(PY)
	signoff run signoff/nagsteer.toml

pytest: $(PY)
	$(PY) -m pytest -q measure/tests

test: pytest signoff

# cells/nagsteer_array.spice is generated; rerun after editing the generator.
array:
	python3 cells/gen_array.py > cells/nagsteer_array.spice
