# yokeshift: make venv | test | unmet | signoff | sizing | apt
# Set-up is two commands: `make signoff` and `make test` (each makes the venv first).
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.stamp
# yokeshift imports from the repo root, with no install step
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

# EDA tools the benches and gates call, and the Debian package that brings each
TOOLS := ngspice magic netgen klayout xschem
APT_ngspice := ngspice
APT_magic := magic
APT_netgen := netgen-lvs
APT_klayout := klayout
APT_xschem := xschem

.PHONY: venv test unmet signoff sizing apt help

help:
	@echo "make venv     create $(VENV) from requirements.txt (once; again when it changes)"
	@echo "make test     run the tests (pytest -q tests)"
	@echo "make unmet    print the unmet list"
	@echo "make signoff  run the sign-off flow (needs the EDA tools: make apt)"
	@echo "make sizing   re-run the sizing modules (write comparator/comparator_params.yaml, cdac/cdac_params.yaml)"
	@echo "make apt      check the EDA tools; apt-get install any that is missing"

venv: $(STAMP)

# the stamp makes `make venv` idempotent: pip runs again only when requirements.txt changes
$(STAMP): requirements.txt
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --disable-pip-version-check -q -r requirements.txt
	touch $@

# pytest exits 5 when it collected no test: a failure, said plainly
test: venv
	@rc=0; $(PY) -m pytest -q tests || rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "make test: FAIL: pytest collected no test" >&2; fi; exit $$rc

unmet: venv
	$(PY) -m yokeshift.unmet

signoff: venv apt
	$(PY) signoff.py

sizing: venv apt
	$(PY) -m comparator.comparator_sizing
	$(PY) -m cdac.cdac_sizing

# Only installs what is missing; EDA tools are never built from source here.
apt:
	@missing=""; \
	for t in $(TOOLS); do command -v $$t >/dev/null || missing="$$missing $$t"; done; \
	ldconfig -p | grep -q libngspice.so.0 || [ -e /usr/local/lib/libngspice.so.0 ] || missing="$$missing libngspice"; \
	if [ -z "$$missing" ]; then echo "apt: all tools present ($(TOOLS) libngspice)"; exit 0; fi; \
	pkgs=""; for t in $$missing; do \
	  case $$t in ngspice) p=$(APT_ngspice);; magic) p=$(APT_magic);; netgen) p=$(APT_netgen);; \
	    klayout) p=$(APT_klayout);; xschem) p=$(APT_xschem);; libngspice) p=libngspice0;; esac; pkgs="$$pkgs $$p"; done; \
	echo "apt: missing:$$missing; installing:$$pkgs"; \
	if command -v apt-get >/dev/null; then \
	  apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q $$pkgs || true; fi; \
	still=""; for t in $$missing; do if [ $$t = libngspice ]; then ldconfig -p | grep -q libngspice.so.0 || still="$$still $$t"; \
	  else command -v $$t >/dev/null || still="$$still $$t"; fi; done; \
	if [ -n "$$still" ]; then \
	  echo "apt: ERROR: still missing:$$still; install it (on PATH) by hand: this flow does not build EDA tools" >&2; \
	  exit 1; fi
