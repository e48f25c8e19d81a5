# wurc: leaky RC tree delay method on sky130

VENV ?= .venv
PYTHON := $(abspath $(VENV))/bin/python
CORNER ?= tt_025C_1v80
EXTRACTED := build/header/$(CORNER).spice
MODELS := build/drivers/$(CORNER).toml
LIBERTY := build/liberty/wurc_$(CORNER).lib
SOURCES := $(wildcard wurc/*.py wurc/*.toml wurc/decks/*.sp wurc/tcl/*.tcl)
export PATH := $(abspath $(VENV))/bin:$(PATH)
export OMP_NUM_THREADS := 1

.PHONY: all setup extract fit liberty accept predict simulate time report study test signoff check clean

all: study

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q ".[test]"
	touch $@

setup: $(VENV)/.installed

$(EXTRACTED): $(VENV)/.installed signoff/wurc.toml wurc/extract.py wurc/kit.py wurc/tcl/extract.tcl
	$(PYTHON) -m wurc extract --corner $(CORNER)

extract: $(EXTRACTED)

$(MODELS): $(EXTRACTED) $(wildcard wurc/drivers/*.py) wurc/drivers.toml wurc/response.py wurc/linear.py \
		wurc/decks/driver_tran.sp wurc/decks/driver_iv.sp wurc/decks/driver_stage.sp wurc/decks/driver_miller.sp
	$(PYTHON) -m wurc fit --corner $(CORNER)

fit: $(MODELS)

$(LIBERTY): $(EXTRACTED) wurc/liberty.py wurc/cells.toml wurc/characterise.py wurc/kit.py wurc/decks/cell_arc.sp \
		wurc/decks/pin_cap.sp
	$(PYTHON) -m wurc characterise --corner $(CORNER)

liberty: $(LIBERTY)

accept: $(EXTRACTED)
	$(PYTHON) -m wurc accept --corner $(CORNER)

predict: $(MODELS)
	$(PYTHON) -m wurc predict --corner $(CORNER) --driver-model both --out build/study/$(CORNER)/predictions.csv

simulate: $(MODELS)
	$(PYTHON) -m wurc simulate --corner $(CORNER) --driver-model both --out build/study/$(CORNER)/check.csv

time: $(MODELS) $(LIBERTY)
	$(PYTHON) -m wurc time --corner $(CORNER)

report: $(MODELS) $(LIBERTY)
	$(PYTHON) -m wurc report --corner $(CORNER)

study: accept report

test: $(EXTRACTED) $(LIBERTY)
	@start=$$(date +%s); $(PYTHON) -m pytest -q; status=$$?; \
	echo "== test: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: $(MODELS) $(LIBERTY)
	@start=$$(date +%s); signoff run signoff/wurc.toml; status=$$?; \
	echo "== signoff: $$(( $$(date +%s) - start )) s"; exit $$status

check: test signoff

clean:
	rm -rf build
