PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup osc test pytest signoff gmid varactor clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

osc:
	signoff sim signoff/tidlo.toml osc --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config | tee build/signoff.$$(basename $$config .toml).log || status=1; \
		tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

test: pytest
	@mkdir -p build
	@$(MAKE) --no-print-directory signoff

gmid:
	$(PYTHON) -m tidlo.gmid

varactor:
	$(PYTHON) -m tidlo.varactor

clean:
	rm -rf build
