PYTHON ?= python3
NGSPICE ?= ngspice
PDK_ROOT ?= /opt/pdk

here := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
root := $(abspath $(here)..)
tables := $(root)/build/gmid
runs := $(root)/build/budget/sim

.PHONY: gmid budget

gmid: $(tables)/stamp

$(tables)/stamp: $(here)gmid.py
	$(PYTHON) $(here)gmid.py --out $(tables) --pdk-root $(PDK_ROOT) --ngspice $(NGSPICE)
	touch $@

# the adaptive share and the replica ratio come from the replica bench at each corner, on the schematic
budget: gmid
	cd $(root) && for corner in typical slow fast; do \
	  signoff sim signoff/gopal.toml replica --corner $$corner --samples 0 --at iload=50u,2m --schematic \
	    --out $(runs)/$$corner || exit 1; \
	done
	$(PYTHON) $(here)budget.py --root $(root) --tables $(tables) --adaptive $(runs)
