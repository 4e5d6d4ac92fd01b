# ACTIS: the ci plan and its checks

PLAN ?= plans/ci.tcl
JOBS ?= $(shell nproc)
TCLSH ?= tclsh
LIBS = $(wildcard build/ci/kit/lib/*.lib)

.PHONY: setup run test unit map signoff release clean

setup:
	sh tools/setup.sh

run: setup
	$(TCLSH) bin/actis run -plan $(PLAN) -jobs $(JOBS)

unit:
	$(TCLSH) tests/all.tcl

map: run
	$(TCLSH) synth/map.tcl build/ci/kit/lib/*.lib

signoff: run
	signoff run signoff/ci_kit.toml

test: setup
	$(TCLSH) tests/all.tcl
	$(MAKE) run map
	signoff run signoff/ci_kit.toml

clean:
	rm -rf build
