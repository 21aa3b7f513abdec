PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

.PHONY: study test venv unit sample signoff pending clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/installed

study: venv
	$(PY) -m zoma study --jobs $(JOBS)

test: venv
	@status=0; \
	for stage in unit sample signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || status=1; \
	  echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || break; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit: venv
	$(PY) -m pytest -q

# the samples of dfrtp_2 and nfet_01v8 as one graph of decks on one pool, each step's time printed
sample: venv
	$(PY) -m zoma study --sample --jobs $(JOBS)

signoff:
	signoff run signoff/zoma.toml
	$(PY) -m zoma signoff-report --corner tt
	$(PY) -m zoma signoff-report --corner ff

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

clean:
	rm -rf build
