# scarp-shift: every step is a target that calls the `scarp` command.
# Fresh machine:  make setup && make all     then:  make test
PYTHON ?= python3
VENV   := .venv
SCARP  := $(VENV)/bin/scarp
PYTEST := $(VENV)/bin/pytest
LCLVENV := .venv-lclayout

.PHONY: setup all readme cells gds png lef verilog cdl views abut block die test clean doctor lvreport reports overstress faults bench area libchar liberty margin trxbench

setup: $(VENV)/.done $(LCLVENV)/.done doctor

# lclayout (single-height lv pieces) in a venv of its own: it needs klayout 0.28
$(LCLVENV)/.done: tech/requirements-lclayout.txt
	$(PYTHON) -m venv $(LCLVENV)
	$(LCLVENV)/bin/python -m pip install -q --upgrade pip
	$(LCLVENV)/bin/python -m pip install -q -r tech/requirements-lclayout.txt
	touch $@

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -e '.[test]'
	touch $@

doctor: $(VENV)/.done
	$(SCARP) doctor

# libchar: the Liberty characterisation of every cell at every corner (about 4 min on 2 cores)
all: cells views libchar abut png readme

cells: $(VENV)/.done $(LCLVENV)/.done
	$(SCARP) run

gds: $(VENV)/.done $(LCLVENV)/.done
	$(SCARP) gds

png: $(VENV)/.done $(LCLVENV)/.done
	$(SCARP) png

# the library views under lib/ (committed; the tests compare them with regenerated ones).
# Other view writers add their own target to this list.
views: lef verilog cdl

# the LEF is read from the GDS (`scarp gds`) and checked against it (exit 1 on a mismatch)
lef: $(VENV)/.done $(LCLVENV)/.done
	$(SCARP) gds
	$(SCARP) lef

verilog: $(VENV)/.done
	$(SCARP) verilog

cdl: $(VENV)/.done
	$(SCARP) cdl

# the lclayout pieces beside the kit's cells: reports/lv_pieces.md (committed)
lvreport: $(VENV)/.done $(LCLVENV)/.done
	$(SCARP) lvreport

# Liberty at every corner of the table: characterise the extracted cells (needs `make cells`)
# into build/lib (the tests compare it with lib/); `make liberty` rewrites the committed lib/
libchar: $(VENV)/.done
	$(SCARP) liberty

liberty: $(VENV)/.done
	$(SCARP) liberty --write-only --out lib

abut: $(VENV)/.done
	$(SCARP) abut

# README.md's figures of the build (areas, sizes, families, counts, Liberty and report values)
# rewritten from it; refuses such a figure written without its source (views/readme.py)
readme: $(VENV)/.done
	$(SCARP) readme

# the block: our cells placed and routed with the kit's by ORFS ($$FLOW_HOME), then STA,
# kit DRC and LVS of the merged GDS -> reports/block.md, build/reports/block.png
block: $(VENV)/.done
	$(SCARP) block

# the test die: the kit's pad ring and seal ring around an ORFS core with our cells (die/),
# kit DRC (with and without density) and deep LVS, ring and receiver measurements on
# extracted netlists -> reports/die.md, build/reports/die.png
# (Liberty from build/lib, written by `make all`'s libchar for every cell of this tree)
die: $(VENV)/.done
	$(SCARP) die --lib-dir build/lib

# the receiver's proofs and benchmark, written to reports/ (committed); needs `make cells` first
overstress: $(VENV)/.done
	$(SCARP) overstress scarp_rxtol3
	$(SCARP) overstress scarp_lsbias
	$(SCARP) overstress scarp_isohi_1
	$(SCARP) overstress scarp_isolo_1
	$(SCARP) overstress scarp_lsdn_hv_1
	$(SCARP) overstress scarp_lsup_hv_2
	$(SCARP) overstress scarp_lsup_hv_4
	$(SCARP) overstress scarp_lsen_hv_1
	$(SCARP) overstress scarp_lsup3_lv
	$(SCARP) overstress scarp_trxtol3

faults: $(VENV)/.done
	$(SCARP) faults scarp_rxtol3
	$(SCARP) faults scarp_trxtol3
	$(SCARP) inputcurrent scarp_rxtol3

bench: $(VENV)/.done
	$(SCARP) bench scarp_rxtol3
	$(VENV)/bin/python -m scarpshift.char.lsbench

# every built cell's area and device / cell ratio: reports/area.md (committed); needs `make gds`
area: $(VENV)/.done
	$(VENV)/bin/python -m scarpshift.views.area


# the pad high level each receive path holds (reports/stress_margin.md); the transceiver bench
margin: $(VENV)/.done
	$(SCARP) margin scarp_rxtol3,scarp_trxtol3

trxbench: $(VENV)/.done
	$(SCARP) trxbench scarp_trxtol3

reports: overstress faults bench lvreport area margin trxbench

test: $(VENV)/.done $(LCLVENV)/.done
	$(PYTEST) -v --durations=15 tests

clean:
	rm -rf build
