# cocotb cases on Icarus
PYTHON ?= python3

.PHONY: all
all:
	cd ../.. && PYTHONPATH=. $(PYTHON) -m pytest -s -v tests/cocotb/test_rtl.py
