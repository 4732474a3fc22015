CORNER ?= tt
BLOCK ?= vco
PYTHON ?= python3

.PHONY: loop bench test signoff model logic wireload datasheet clean

loop:
	$(PYTHON) -m qclk.bench loop --corner $(CORNER)

bench:
	$(PYTHON) -m qclk.bench $(BLOCK) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/qclk.toml

model logic wireload datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
