PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup build lane plots test pytest signoff pending clean

all: build

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

build: setup build/channel.sp

build/channel.sp: snorx/channel.py
	$(PYTHON) -m snorx.channel $@

lane: build
	signoff sim signoff/snorx.toml lane --corner typ

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(SIGNED); do signoff run -j $(JOBS) $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build spec

plots: setup
	$(PYTHON) -m snorx.channel build/channel.sp --plot docs/img/channel_loss.png
