PYTHON := .venv/bin/python
PIP := .venv/bin/pip --quiet --disable-pip-version-check
CELLS := neuron biasref

.PHONY: all venv netlist layout test signoff clean

all: netlist layout

# The environment is made afresh with Python 3.11 whenever it lacks its stamp, because a
# .venv left by another interpreter would otherwise be used as it is.
venv: .venv/pastrimsizer.stamp

.venv/pastrimsizer.stamp: pyproject.toml
	$(if $(shell command -v python3.11),,$(error python3.11 is not on the PATH (pastrimsizer runs on Python 3.11)))
	rm -rf .venv
	python3.11 -m venv .venv
	$(PIP) install numpy scipy jinja2 matplotlib pytest
	$(PIP) install --no-deps --editable .
	touch $@

netlist: venv
	$(PYTHON) -m pastrimsizer netlist

layout: netlist $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/%.spice cells/%.toml pastrimsizer/layout.py | venv
	$(PYTHON) -m pastrimsizer layout $*

test: venv
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/activation.toml

clean:
	rm -rf build
