PYTHON := .venv/bin/python
CONFIG := signoff/gopal.toml
BENCHES := regulation dropout loop load_step psrr quiescent noise startup

.PHONY: typical test budget gmid crossings layout plot clean

# the whole regulator at typical, one bench after another
typical: $(PYTHON)
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner typical || exit 1; done

$(PYTHON):
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy pytest matplotlib gdstk

gmid: $(PYTHON)
	$(MAKE) -C budget gmid PYTHON=$(abspath $(PYTHON))

budget: $(PYTHON)
	$(MAKE) -C budget budget PYTHON=$(abspath $(PYTHON))

layout: $(PYTHON)
	$(PYTHON) layout/gopal_core.py build/layout

plot: layout
	$(PYTHON) layout/plot.py build/layout/gopal_div.gds doc/gopal_div_layout.png

# pytest, then the sign-off, then the open items; the verdict is signoff's
test: budget layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG); status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# each bench's shortest case at the four crossings, outside CI
crossings: $(PYTHON)
	$(PYTHON) bench/crossings.py

clean:
	rm -rf build
