# knurl-labs: `make grade` and `make test` set up a fresh machine and run.
# The venv lives in .venv (Python 3.11); the kit is read from $(PDK_ROOT)/ihp-sg13g2.
PYTHON  ?= python3.11
VENV    := .venv
BIN     := $(VENV)/bin
JOBS    ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: setup grade test unmet release energy-2hz drives compare views views-check block docs clean skew

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

# every lab's reference cell through every gate; exits 1 below full marks
grade: setup
	$(BIN)/knurl grade --all --ref --strict --jobs $(JOBS)

# the whole test suite (what .ci/run calls), tests in parallel, the longest first and an idle
# worker taking queued tests from a busy one (worksteal); the run's outcomes go to build/test-outcomes.json for `knurl unmet`
test: setup
	$(BIN)/pytest -n $(JOBS) --dist worksteal -q -p no:cacheprovider --durations=15

# the one list of what the project has not yet reached (after `make test`, which records its outcomes)
unmet: setup
	$(BIN)/knurl unmet

# a release is cut only when that list is empty: `knurl unmet --strict` refuses while it holds a row
VERSION := $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)
release: setup
	$(BIN)/knurl unmet --strict
	git tag -a v$(VERSION) -m "knurl $(VERSION)"

# the energy lab's slow runs: 2 Hz on the reference cells of 03 and 06
energy-2hz: setup
	$(BIN)/knurl energy 03-feynman --shape triangle --freq 2
	$(BIN)/knurl energy 06-cuccaro-slice --shape triangle --freq 2

# the drive shapes side by side (triangle, sine-segment, square at 200 and 500 Hz): reports/drives.md
drives: setup
	$(BIN)/python -m knurl.energy.drives

# lab 11's adder with its command pulses moved against the data: reports/skew.md
skew: setup
	$(BIN)/python -m knurl.reports.skew --jobs 3

compare: setup
	$(BIN)/python -m knurl.reports.compare

views: setup
	$(BIN)/python -m knurl.views

# the library characterised again and compared with the committed views, number by number
views-check: setup
	$(BIN)/python -m knurl.views --check --work build/views-check

# the routed block with sign-off: the full profile, reports/block.md and reports/block.png
# (`make test` runs the smaller ci profile of the same design)
block: setup
	$(BIN)/python -m knurl.block

docs: setup
	$(BIN)/knurl ref 03-feynman >/dev/null || true
	$(BIN)/python docs/frame_png.py build/ref/03-feynman/knurl_feynman/ctx_knurl_feynman.gds docs/frame.png

clean:
	rm -rf build
