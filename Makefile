PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

PIP := PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet --disable-pip-version-check

.PHONY: all build packages plot-packages benches test pytest signoff demo plots sense-plots gmid untrim corners steps clean

all: build

# FERROELECTRIC MODEL
build/osdi/fecap.osdi: circuits/fecap.va
	mkdir -p $(dir $@)
	openvaf $< --output $@

build: build/osdi/fecap.osdi build/benches

# The committed benches are checked against these by signoff's rebuilt check.
build/benches: scripts/make_benches.py $(wildcard nyacs/*.py)
	$(PYTHON) scripts/make_benches.py $@
	touch $@

# PYTHON PACKAGES
packages:
	$(PIP) pytest numpy

plot-packages: packages
	$(PIP) matplotlib

# GENERATED BENCHES
benches:
	$(PYTHON) scripts/make_benches.py

pytest: build packages
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff

# Two bytes written and read back at tt, a few CPU-minutes.
demo: build packages
	$(PYTHON) -m nyacs.demo

plots: build plot-packages build/sim/fe_loop-tt/fe_loop.txt
	$(PYTHON) scripts/fe_loop_plot.py

build/sim/fe_loop-tt/fe_loop.txt: benches/fe_loop.sp build/osdi/fecap.osdi
	scripts/spice $< > /dev/null

# The read and threshold figures of the datasheet, from the spec folder that make test leaves.
sense-plots: plot-packages
	$(PYTHON) scripts/sense_plots.py build/signoff/nyacs/spec

gmid: packages
	$(PYTHON) scripts/gmid.py

# Each block's shortest bench at the crossed corners, outside CI, CORNERS_JOBS simulations at once.
CORNERS_JOBS ?= 1

corners: build
	$(PYTHON) scripts/crossed_corners.py --jobs $(CORNERS_JOBS)

# The access bench at 0.3 and 0.5 ns step limits against its own 0.15 ns, every corner, outside CI.
steps: build
	$(PYTHON) scripts/step_check.py

# The untrimmed patterns at every corner, outside CI: the typical pattern bench at each corner.
untrim: build
	for corner in tt ss_cold ff_hot sf_cold fs_hot; do \
	  $(SIGNOFF) sim signoff/nyacs.toml patterns_tt --corner $$corner || exit 1; \
	done

clean:
	rm -rf build
