# Fidrail: `make` builds every cell, verifies it, simulates it into datasheets, writes its views,
# then runs the comparative study; `make test` runs the tests.
PY      ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all library kpex cells views verify datasheets frame padring block study test unmet release clean

all: library study

library: kpex
	$(PY) -m fidrail.flow all

# klayout-pex in its own Python 3.12 venv (build/venv-kpex, or $FIDRAIL_KPEX_VENV); idempotent.
kpex:
	bash fidrail/verification/install_kpex.sh

cells:
	$(PY) -m fidrail.flow build

views:
	$(PY) -m fidrail.flow views

verify:
	$(PY) -m fidrail.flow verify

datasheets: kpex
	$(PY) -m fidrail.flow report

# Re-measure the pad frame from the kit's LEF (the template is committed; run on a kit update).
frame:
	$(PY) -m fidrail.frame.measure

# The OpenROAD pad-ring test chip with every clamp in place of the kit's power pads, beside the same
# ring of the kit's pads only: floating guard-band nets of both, kit DRC of both, LVS of ours.
padring:
	$(PY) -m fidrail.verification.padring

# ORFS's gcd padded as the ihp-sg13g2 platform pads it (fidrail/verification/block/), with the Fidrail
# rc clamps as its VDD and IOVDD pads and with the kit's: ORFS to the final GDS (build/block/), kit DRC
# of both compared rule by rule, floating guard-band nets of both; reports/block.md. The cells' GDS
# are built first (the block reads them; LEF and Liberty are the committed ones). Each ORFS run takes
# BLOCK_CORES, the two DRC runs share them (a DRC run of a block takes most of an hour on 2 cores).
BLOCK_CORES ?= $(shell nproc)
block: cells
	$(PY) -m fidrail.verification.block --stage final --cores $(BLOCK_CORES)

# The comparative study: corners and a 200-sample Monte Carlo of every registered cell and the kit
# clamps (build/study/), then reports/comparison.md and reports/plots/.
study:
	$(PY) -m fidrail.study --samples 200
	$(PY) -m fidrail.report.comparison

# The tests need the klayout-pex venv (extraction tests), so it is installed first (idempotent).
test: kpex
	$(PY) -m pytest -q -rfExXs --durations=40 tests

# The one list of unmet figures and parts of the specification not built yet (unmet.yaml).
unmet:
	$(PY) -m fidrail.unmet

# No release is cut while unmet.yaml holds a row; with it empty, the source tree at HEAD is packed
# into $(RELEASE_DIR). UNMET names another list (the tests use a temporary one).
UNMET       ?= $(CURDIR)/unmet.yaml
RELEASE_DIR ?= $(CURDIR)/build/release
release:
	@$(PY) -m fidrail.unmet --release --file "$(UNMET)"
	@mkdir -p "$(RELEASE_DIR)"
	git -C "$(CURDIR)" archive --format=tar.gz --prefix=fidrail/ -o "$(RELEASE_DIR)/fidrail-$$(git -C "$(CURDIR)" describe --always --dirty).tar.gz" HEAD
	@echo "release: $(RELEASE_DIR)"

clean:
	rm -rf build
