CORNER ?= tt
BLOCK ?= vco
PYTHON ?= python3

JOBS ?= $(shell nproc)
SEEDS ?= 1-64
RUN_FOLDER ?= build/signoff/qclk

.PHONY: loop bench test signoff model logic wireload mc datasheet clean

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

.PHONY: flow
flow:
	$(PYTHON) benches/flow.py

wireload:
	$(PYTHON) -m qclk.wireload -j $(JOBS)

mc:
	mkdir -p build/mc
	bash -o pipefail -c '$(PYTHON) benches/quad.py --corner $(CORNER) --seeds $(SEEDS) -j $(JOBS) | tee build/mc/quad_$(CORNER).log'
	bash -o pipefail -c '$(PYTHON) benches/duty.py --corner $(CORNER) --seeds $(SEEDS) -j $(JOBS) | tee build/mc/duty_$(CORNER).log'
	$(PYTHON) -m qclk.mc --corner $(CORNER)

datasheet:
	@test -n "$(RUN)" || { echo "make $@: name the run, e.g. make datasheet RUN='CI run of commit abc1234, fresh clone'" >&2; exit 1; }
	$(PYTHON) -m qclk.datasheet $(RUN_FOLDER) --run '$(RUN)'

clean:
	rm -rf build
