# Setup and the two everyday targets; the flow itself is python3 -m margin_atlas.
VENV := .venv
PYTHON := $(VENV)/bin/python3
JOBS ?=

.PHONY: test library sample

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/ready
	$(PYTHON) -m pytest -q -n 2 tests

library: $(VENV)/ready
	$(PYTHON) -m margin_atlas corners
	$(PYTHON) -m margin_atlas run --publish $(if $(JOBS),--jobs $(JOBS))

sample: $(VENV)/ready
	$(PYTHON) -m margin_atlas run --sample --part sample $(if $(JOBS),--jobs $(JOBS))
