PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
SAMPLE_CELL := sky130_fd_sc_hd__dfrtp_2
SAMPLE_DEVICE := sky130_fd_pr__nfet_01v8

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

sample: venv
	$(PY) -m zoma cells --nominal --fresh-netlist --cell $(SAMPLE_CELL) --corner tt --jobs $(JOBS)
	$(PY) -m zoma vt --sample --jobs $(JOBS)
	$(PY) -m zoma mc --sample --jobs $(JOBS)
	$(PY) -m zoma gain --sample --jobs $(JOBS)
	$(PY) -m zoma variance --sample --jobs $(JOBS)
	$(PY) -m zoma lut --sample --device $(SAMPLE_DEVICE) --jobs $(JOBS)
	$(PY) -m zoma sigma --sample --cell $(SAMPLE_CELL) --jobs $(JOBS)
	$(PY) -m zoma paths --jobs $(JOBS)

signoff:
	signoff run signoff/zoma.toml
	$(PY) -m zoma signoff-report --corner tt
	$(PY) -m zoma signoff-report --corner ff

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

clean:
	rm -rf build
