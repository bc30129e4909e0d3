PYTHON ?= python3
NGSPICE ?= ngspice
PDK_ROOT ?= /opt/pdk

here := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
root := $(abspath $(here)..)
tables := $(root)/build/gmid

.PHONY: gmid budget

gmid: $(tables)/stamp

$(tables)/stamp: $(here)gmid.py
	$(PYTHON) $(here)gmid.py --out $(tables) --pdk-root $(PDK_ROOT) --ngspice $(NGSPICE)
	touch $@

budget: gmid
	$(PYTHON) $(here)budget.py --root $(root) --tables $(tables)
