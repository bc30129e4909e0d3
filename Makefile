PYTHON := .venv/bin/python
CONFIG := signoff/gopal.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES := $(filter-out $(CONFIG),$(CONFIGS))
BENCHES := regulation dropout loop load_step psrr quiescent noise startup model
OSDI := build/model/gopal_ldo.osdi

.PHONY: typical test budget gmid crossings sweeps layout model plot plots clean

# the whole regulator at typical, one bench after another
typical: layout model
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner typical || exit 1; done

$(PYTHON):
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy pytest matplotlib gdstk

gmid: $(PYTHON)
	$(MAKE) -C budget gmid PYTHON=$(abspath $(PYTHON))

budget: layout
	$(MAKE) -C budget budget PYTHON=$(abspath $(PYTHON))

layout: $(PYTHON)
	$(PYTHON) layout/gopal_core.py build/layout

# the behavioural model, which the model bench loads into ngspice
model: $(OSDI)

$(OSDI): model/gopal_ldo.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

plot: layout
	$(PYTHON) layout/plot.py build/layout/gopal_div.gds doc/gopal_div_layout.png
	$(PYTHON) layout/plot.py build/layout/gopal_ea.gds doc/gopal_ea_layout.png
	$(PYTHON) layout/plot.py build/layout/gopal_cout.gds doc/gopal_cout_layout.png
	$(PYTHON) layout/plot.py build/layout/gopal_comp.gds doc/gopal_comp_layout.png
	$(PYTHON) layout/plot.py build/layout/gopal_bias.gds doc/gopal_bias_layout.png
	$(PYTHON) layout/plot.py build/layout/gopal_pass.gds doc/gopal_pass_layout.png

# datasheet curves from the benches, extracted core, into doc/
plots: layout
	$(PYTHON) doc/plots.py

# pytest, every configuration's sign-off, the budget against the mismatch run, then the open items
# the whole regulator runs on six cores while the leaves run one after another on the other two
test: layout budget model
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/ci; rm -f build/ci/*.status build/ci/*.log; \
	{ start=$$(date +%s); signoff run -j 6 $(CONFIG) > build/ci/gopal.log 2>&1; echo $$? > build/ci/gopal.status; \
	  echo $$(( ($$(date +%s) - start + 30) / 60 )) > build/ci/gopal.minutes; } & \
	for config in $(LEAVES); do \
	  name=$$(basename $$config .toml); start=$$(date +%s); \
	  signoff run -j 2 $$config > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.status; \
	  echo $$(( ($$(date +%s) - start + 30) / 60 )) > build/ci/$$name.minutes; \
	done; \
	wait; \
	status=0; verdicts=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo; cat build/ci/$$name.log; \
	  [ "$$(cat build/ci/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	  verdicts="$$verdicts$$config ($$(cat build/ci/$$name.minutes 2>/dev/null) min): $$(tail -n 1 build/ci/$$name.log)\n"; \
	done; \
	echo; $(PYTHON) budget/budget.py --tables build/gmid --adaptive build/budget/sim \
	  --signoff build/signoff/gopal/spec/values.csv || status=1; \
	echo; echo "verdicts:"; printf "$$verdicts"; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# each bench's shortest case at the sixteen corners outside CI (sf, fs and the crossings)
crossings: layout
	$(PYTHON) bench/crossings.py

# line and load sweeps on the model fitted at each corner, outside CI
sweeps: layout model
	$(PYTHON) model/sweeps.py

clean:
	rm -rf build
