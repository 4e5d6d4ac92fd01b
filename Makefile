# ACTIS: the ci plan and its checks

PLAN ?= plans/ci.tcl
JOBS ?= $(shell nproc)
TCLSH ?= tclsh

.PHONY: setup run unit built map paths sta signoff report pending test release peer clean

setup:
	sh tools/setup.sh

run: setup
	$(TCLSH) bin/actis run -plan $(PLAN) -jobs $(JOBS)

unit: setup
	$(TCLSH) tests/all.tcl

built: run
	$(TCLSH) tests/all.tcl tests/built

map: run
	$(TCLSH) synth/map.tcl build/ci/kit/lib/*.lib build/ci/extracted/lib/*.lib $(wildcard build/ci/extracted/fitted/*.lib) build/ci/extracted/flat/*.lib

# Timed paths of the mapped adder at the corners named here and at every fitted corner written
PATH_LIBRARIES = build/ci/kit/lib/tt_025C_1v80.lib build/ci/extracted/lib/tt_025C_1v80.lib \
	build/ci/extracted/lib/tt_n40C_1v10.lib build/ci/extracted/lib/tt_125C_1v10.lib

paths: run
	$(TCLSH) bin/actis check-paths -plan $(PLAN) -jobs $(JOBS) -libraries "$(PATH_LIBRARIES) $(wildcard build/ci/extracted/fitted/*.lib)"

sta: paths
	$(TCLSH) sta/read_all.tcl build/ci/extracted/flat/*.lib -sdf build/ci/paths/sdf.tsv

signoff: run
	signoff run signoff/ci_kit.toml
	signoff run signoff/ci_extracted.toml

report: signoff
	$(TCLSH) bin/actis report -plan $(PLAN)
	mkdir -p reports/ci
	cp build/ci/report/report.md build/ci/report/*.png reports/ci/

pending:
	$(TCLSH) tools/pending.tcl signoff/pending

test: unit run built map paths sta signoff report pending

# The release plan, or part of it with CELLS="CELL ..."; it resumes from the cache
CELLS ?=
RELEASE_CONFIGS = $(if $(strip $(CELLS)),build/release/signoff,signoff)

release: setup
	ACTIS_CELLS="$(CELLS)" $(TCLSH) bin/actis run -plan plans/release.tcl -jobs $(JOBS)
	ACTIS_CELLS="$(CELLS)" $(TCLSH) tools/release_signoff.tcl plans/release.tcl $(RELEASE_CONFIGS)
	signoff run $(RELEASE_CONFIGS)/release_kit.toml
	signoff run $(RELEASE_CONFIGS)/release_extracted.toml

# CharLib on the cells of plans/peer.tcl beside ACTIS's direct tables; not part of test
PEER_VENV = build/peer/venv

peer: setup
	test -x $(PEER_VENV)/bin/python || python3 -m venv $(PEER_VENV)
	$(PEER_VENV)/bin/pip install --quiet --disable-pip-version-check -r peer/requirements.txt
	$(TCLSH) bin/actis characterise -plan plans/peer.tcl -jobs $(JOBS)
	$(TCLSH) bin/actis liberty -plan plans/peer.tcl
	$(TCLSH) tools/peer.tcl run plans/peer.tcl $(PEER_VENV)/bin/python
	$(TCLSH) tools/peer.tcl report plans/peer.tcl

clean:
	rm -rf build
