CORNER ?= tt
BLOCK ?= vco
PYTHON ?= python3

.PHONY: loop bench test signoff model logic wireload datasheet clean

loop:
	$(PYTHON) -m qclk.bench loop --corner $(CORNER)

bench:
	$(PYTHON) -m qclk.bench $(BLOCK) --corner $(CORNER)$(if $(AT), --at '$(AT)')

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/qclk.toml

model:
	$(PYTHON) benches/model.py --corner $(CORNER)

logic:
	$(PYTHON) benches/logic.py
	$(PYTHON) benches/reset.py

wireload datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
