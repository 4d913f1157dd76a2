PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
VENV ?= build/venv
ATTUNE = $(VENV)/bin/attune

all: $(ATTUNE)
	$(ATTUNE) site
	$(ATTUNE) cdl core

$(ATTUNE): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"

test: $(ATTUNE)
	$(VENV)/bin/python -m pytest -q tests

.PHONY: all test
