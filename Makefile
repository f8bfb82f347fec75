# KOMET-XTAL build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build setup signoff test ci whole tables clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build:
	@echo "build: nothing to compile yet"

signoff: build
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff: $$config"; signoff run $$config; \
	done; echo "signoff: pending list"; cat signoff/pending

test: setup
	$(PYTHON) tests/run.py

ci: signoff test

whole: setup build
	signoff sim signoff/komet_xtal.toml whole --corner tt --samples 0

tables:
	$(PYTHON) benches/sizing_tables.py

clean:
	rm -rf build
