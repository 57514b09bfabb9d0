PYTHON_311 ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)

.PHONY: all views test pytest signoff block clean

all: $(VENV)/.installed
	$(PYTHON) -m ebhvdetgen build
	$(PYTHON) -m ebhvdetgen characterise

views: all block
	$(PYTHON) -m ebhvdetgen publish

test: $(VENV)/.installed
	scripts/stage build $(PYTHON) -m ebhvdetgen build
	scripts/stage characterise $(PYTHON) -m ebhvdetgen characterise
	scripts/stage block env PYTHON=$(PYTHON) blocks/shiftreg16/run
	scripts/stage pytest $(PYTHON) -m pytest -q -p no:cacheprovider
	scripts/stage constcheck sh -c '$(PYTHON) -m ebhvdetgen.constcheck && $(PYTHON) -m ebhvdetgen.pulsecheck'
	scripts/stage clocktoq $(PYTHON) -m ebhvdetgen.clocktoq
	scripts/stage fallback signoff run signoff/ebhv.toml -D layouts=gds_fallback -D lefs=build/lef_fallback \
		--only drc,lvs,lef,abutment --out build/signoff/ebhv-fallback
	scripts/stage variants signoff run signoff/ebhv_bare.toml --only drc,lvs,pex,lef,abutment \
		--out build/signoff/ebhv_bare
	scripts/stage signoff signoff run signoff/ebhv.toml

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q -p no:cacheprovider

signoff:
	signoff run signoff/ebhv.toml

block: $(VENV)/.installed
	PYTHON=$(PYTHON) blocks/shiftreg16/run

$(VENV)/.installed: requirements.txt
	$(PYTHON_311) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
