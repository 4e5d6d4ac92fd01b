# ACTIS: the ci plan and its checks

PLAN ?= plans/ci.tcl
JOBS ?= $(shell nproc)
TCLSH ?= tclsh

.PHONY: setup run unit map signoff pending test clean

setup:
	sh tools/setup.sh

run: setup
	$(TCLSH) bin/actis run -plan $(PLAN) -jobs $(JOBS)

unit: setup
	$(TCLSH) tests/all.tcl

map: run
	$(TCLSH) synth/map.tcl build/ci/kit/lib/*.lib build/ci/extracted/lib/*.lib

signoff: run
	signoff run signoff/ci_kit.toml
	signoff run signoff/ci_extracted.toml

pending:
	$(TCLSH) tools/pending.tcl signoff/pending

test: unit run map signoff pending

clean:
	rm -rf build
