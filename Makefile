PYTHON ?= python3
WORKERS ?=

.PHONY: install library test sample bench clean

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

library: install
	$(PYTHON) -m intime7.cli library $(if $(WORKERS),--workers $(WORKERS))

test: install
	$(PYTHON) -m pytest -q -n 2

sample: install
	$(PYTHON) -m intime7.cli characterise --cell DFFHQNx1 --corner tt --build build/sample --out build/sample/liberty $(if $(WORKERS),--workers $(WORKERS))

bench: install
	$(PYTHON) -m intime7.cli bench $(if $(WORKERS),--workers $(WORKERS))

clean:
	rm -rf build
