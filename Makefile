# blstash: the words users type.
#   make setup           .venv (Python 3.12) with the pinned packages, by uv
#   make rules-probe     the kit's KLayout deck confirms every rule value the generator uses
#   make build           every cell's GDS and LEF into build/
#   make drc lvs pex     signoff's checks of the drawn cells (signoff runs them; nothing here parses)
#   make check           the tests
#   make signoff         the whole sign-off run
# Python 3.12: pyenv's build on this machine kind; PY312=... names another.
PY312   ?= /root/.pyenv/versions/3.12.1/bin/python3.12
VENV    := .venv
PY      := $(VENV)/bin/python
UV      := $(VENV)/bin/uv
CONFIG  := signoff/blstash.toml

# Pinned: the issue names gdsfactory ~=9.51.0 and ihp-gdsfactory 2.0.1 (without its
# dependencies); the rest are what the package imports.
UV_PIN      := uv==0.9.30
GDSFACTORY  := gdsfactory==9.51.0
IHP_GF      := ihp-gdsfactory==2.0.1
IMPORTS     := numpy==2.3.5 networkx==3.6.1 z3-solver==4.15.4.0 pytest==9.0.2

.PHONY: setup build rules-probe drc lvs pex check signoff clean

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml Makefile
	$(PY312) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(UV_PIN)
	$(UV) pip install --python $(PY) $(GDSFACTORY) $(IMPORTS)
	$(UV) pip install --python $(PY) --no-deps $(IHP_GF)
	# the package itself from src/, with no build backend fetched from a registry
	echo "$(CURDIR)/src" > $$($(PY) -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')/blstash-src.pth
	printf '#!%s\nfrom blstash.cli import main\nraise SystemExit(main())\n' "$(CURDIR)/$(PY)" > $(VENV)/bin/blstash
	chmod +x $(VENV)/bin/blstash
	touch $@

build: setup
	$(VENV)/bin/blstash build --all --out build/

rules-probe: setup
	$(VENV)/bin/blstash rules --probe --out build/rules

drc:
	signoff run $(CONFIG) --only drc,abutment

lvs:
	signoff run $(CONFIG) --only lvs

pex:
	signoff run $(CONFIG) --only pex

check: setup
	$(PY) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
