# scarp-shift: every step is a target that calls the `scarp` command.
# Fresh machine:  make setup && make all     then:  make test
PYTHON ?= python3
VENV   := .venv
SCARP  := $(VENV)/bin/scarp
PYTEST := $(VENV)/bin/pytest

.PHONY: setup all cells gds png lef abut test clean doctor

setup: $(VENV)/.done doctor

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -e '.[test]'
	touch $@

doctor: $(VENV)/.done
	$(SCARP) doctor

all: cells lef abut png

cells: $(VENV)/.done
	$(SCARP) run

gds: $(VENV)/.done
	$(SCARP) gds

png: $(VENV)/.done
	$(SCARP) png

lef: $(VENV)/.done
	$(SCARP) gds
	$(SCARP) lef

abut: $(VENV)/.done
	$(SCARP) abut

test: $(VENV)/.done
	$(PYTEST) -v tests

clean:
	rm -rf build
