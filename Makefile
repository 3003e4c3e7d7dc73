PYTHON ?= python3
BUILD ?= build/signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup osc wiring test pytest signoff gmid varactor gds plot plots characteristics clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

osc: gds
	signoff sim signoff/tidlo.toml osc --corner tt

# osc and the tank's wiring loss at tt and slow_hot with the core's wiring resistance extracted, outside CI
wiring: gds
	signoff sim benches/wiring.toml osc wiring_loss --corner tt,slow_hot -j 4 --out build/wiring

# always redrawn (a second), so that a patched copy never keeps a stale GDS
gds:
	$(PYTHON) layout/tidlo_core.py build/gds/tidlo_core.gds

plot: gds
	$(PYTHON) layout/plot.py build/gds/tidlo_core.gds doc/plots/tidlo_core_layout.png

# ONLY=startup (or tuning, phase_noise) limits the run to the plots named
plots:
	$(PYTHON) doc/plots.py --build $(BUILD) $(if $(ONLY),--only $(ONLY))

# RUN names the run in the table, for example RUN="clean-clone CI run of commit 1d428e5"
characteristics:
	$(PYTHON) doc/characteristics.py --build $(BUILD) --run "$(RUN)"

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, and each log is printed once every run has ended
signoff:
	@mkdir -p build
	@status=0; pids=""; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config > build/signoff.$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
		log=build/signoff.$$(basename $$config .toml).log; cat $$log; \
		tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

test: pytest
	@mkdir -p build
	@$(MAKE) --no-print-directory gds
	@$(MAKE) --no-print-directory signoff

gmid:
	$(PYTHON) -m tidlo.gmid

varactor:
	$(PYTHON) -m tidlo.varactor

clean:
	rm -rf build
