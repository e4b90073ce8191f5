# basalt-tick

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
export TMPDIR := /tmp
CONFIG := signoff/basalt_tick.toml
CORNER ?= tt
LOCK := build/lock

.PHONY: all venv rtl lock test pytest cocotb signoff plant-tables regulator-ac capture driver-check clean

all: venv rtl lock

# Python environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	$(VENV)/bin/pip install --quiet --no-deps -e .
	touch $@

# Logic build checks
rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/logic.vvp -s basalt_tick_logic rtl/*.sv
	yosys -q -l build/rtl/synth.log -p "read_slang rtl/*.sv --top basalt_tick_logic; synth -top basalt_tick_logic; stat" >/dev/null
	@grep -E "^ +[0-9]+ +cells$$|Number of cells" build/rtl/synth.log | tail -1

# Lock the loop at one corner and print the table
# The table is printed when a row is missed too, and make then exits with signoff's status.
lock: venv
	@rm -f $(LOCK)/spec/table.md; status=0; \
	signoff sim $(CONFIG) settle cycles --corner $(CORNER) --out $(LOCK) || status=$$?; \
	cat $(LOCK)/spec/table.md && exit $$status

test: venv rtl pytest cocotb signoff

pytest: venv
	$(VENV)/bin/python -m pytest -q tests --ignore=tests/cocotb

cocotb: venv
	$(MAKE) -C tests/cocotb PYTHON=$(VENV)/bin/python

signoff: venv
	signoff run $(CONFIG)

# Logic bench plant tables from the model bench at tt, ss and ff
plant-tables: venv
	$(VENV)/bin/python benches/plant_tables.py

# Runs outside CI, results recorded in doc/notes
regulator-ac: venv
	$(VENV)/bin/python benches/regulator_ac.py

capture: venv
	$(VENV)/bin/python benches/capture.py --corner ss
	$(VENV)/bin/python benches/capture.py --corner ff
	$(VENV)/bin/python benches/capture.py --corner ss_cold --parts settle,carry,startup

driver-check: venv
	$(VENV)/bin/python benches/driver.py --corner $(CORNER)

clean:
	rm -rf build spec
