# worstarc-finder

PYTHON3 ?= python3.11
VENV ?= .venv
PYTHON := $(VENV)/bin/python
WORSTARC := $(PYTHON) -m worstarc.cli
JOBS ?= $(shell nproc)

export PDK_ROOT ?= /opt/pdk
# the source tree wins over the installed copy, so a patched copy of the project runs its own code
export PYTHONPATH := $(CURDIR)
# Yosys's abc hangs when TMPDIR is long
export TMPDIR := /tmp

.PHONY: lib check test imports solver discover doc/discovery.md read map paths ccs receiver playback signoff report doc/report.md pending clean

lib: $(VENV)/installed
	$(WORSTARC) build --jobs $(JOBS)

check: test imports solver lib discover read map paths ccs receiver playback signoff report pending

# an editable install, so the console script runs the source tree and a source change needs no reinstall
$(VENV)/installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test,report]'
	touch $@

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

# the layers contract of pyproject.toml: each stage imports only from the stages before it
imports: $(VENV)/installed
	$(VENV)/bin/lint-imports --no-cache --no-logo

# the comparison with the kit fails on any miss, and on a committed summary that is out of date
discover: $(VENV)/installed
	$(WORSTARC) discover --summary build/reports/discovery_summary.md
	@cmp -s build/reports/discovery_summary.md doc/discovery.md || \
	  { echo "discover: doc/discovery.md differs from build/reports/discovery_summary.md; run make doc/discovery.md" >&2; exit 1; }

doc/discovery.md: $(VENV)/installed
	$(WORSTARC) discover --summary doc/discovery.md

read: $(VENV)/installed
	$(WORSTARC) read

map: $(VENV)/installed
	$(WORSTARC) map

paths: $(VENV)/installed
	$(PYTHON) -m worstarc.checks.paths

# the transient solver against ngspice on every net case with a PWL current
solver: $(VENV)/installed
	$(WORSTARC) check solver

# current vectors read back from every written Liberty
ccs: $(VENV)/installed
	$(WORSTARC) check ccs

# receiver capacitance at off-grid points against fresh ngspice runs
receiver: $(VENV)/installed
	$(WORSTARC) check receiver --jobs $(JOBS)

# current vectors played back into lumped loads and RC nets against ngspice and the NLDM tables
playback: $(VENV)/installed
	$(WORSTARC) playback --jobs $(JOBS)

signoff:
	signoff run signoff/worstarc.toml

# error histograms by arc class, the gap between RC nets and lumped loads, and the whole paths
report: $(VENV)/installed
	$(WORSTARC) report

# the committed page names the run that made the build, as in make doc/report.md RUN="clean-clone run of e02273e"
doc/report.md: $(VENV)/installed
	$(WORSTARC) report --doc --run "$(RUN)"

pending: $(VENV)/installed
	$(PYTHON) -m worstarc.kit.pending signoff/pending --build-report build/reports/build.json

clean:
	rm -rf build
