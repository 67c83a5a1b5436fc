PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
BUILT := build/.built
SOURCES := $(shell find gatra -name '*.py') pyproject.toml

export PDK_ROOT ?= /opt/pdk

# The kit's ngspice .spiceinit finds its models under $PDK_ROOT/$PDK, and the machine may set PDK to another kit.
export PDK := ihp-sg13g2

CONFIGS = $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

# Every GDS that holds matched groups: the blocks and the grid's pairs, mirrors, arrays and strings.
GROUPED = build/gds/ota.gds build/gds/nss_mdac.gds build/tiles/gds/abba_*.gds build/tiles/gds/cc_*.gds build/tiles/gds/mirror_*.gds \
	build/tiles/gds/mimarray_*.gds build/tiles/gds/rstring_*.gds

# Every GDS that holds a device with a bulk terminal; the MIM tiles hold none, so they carry no record.
TIED = build/gds/ota.gds build/gds/bootstrap.gds build/gds/nss_mdac.gds build/tiles/gds/abba_*.gds build/tiles/gds/cc_*.gds build/tiles/gds/mirror_*.gds \
	build/tiles/gds/nmos_*.gds build/tiles/gds/pmos_*.gds build/tiles/gds/hv_*.gds build/tiles/gds/guarded_*.gds \
	build/tiles/gds/rstring_*.gds build/tiles/gds/rppd_*.gds build/tiles/gds/rhigh_*.gds build/tiles/gds/detour_*.gds \
	build/tiles/gds/tg_*.gds build/tiles/gds/inv_*.gds build/tiles/gds/line_driver_*.gds build/tiles/gds/dac_switch_*.gds \
	build/tiles/gds/hbt_*.gds

.PHONY: all venv ota nss_mdac bandgap tiles check-centroid check-rings test clean

# make test reuses the views that make built, unless a source changed since.
all: $(BUILT)

$(BUILT): $(STAMP) $(SOURCES)
	$(VPY) -m gatra.build build
	touch $@

venv: $(STAMP)

ota: $(STAMP)
	$(VPY) -m gatra.build build ota

nss_mdac: $(STAMP)
	$(VPY) -m gatra.build build benches nss_mdac

bandgap: $(STAMP)
	$(VPY) -m gatra.build build bandgap bandgap_offset

tiles: $(STAMP)
	$(VPY) -m gatra.build build tiles

check-centroid: $(STAMP)
	$(VPY) -m gatra.checks.centroid $(GROUPED)

check-rings: $(STAMP)
	$(VPY) -m gatra.checks.rings $(TIED)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

# Every sign-off run goes ahead after a failure, so one call shows all verdicts.
test: $(BUILT)
	@mkdir -p build; \
	failed=""; \
	$(VPY) -m pytest -q || failed="pytest"; \
	$(MAKE) --no-print-directory check-centroid || failed="$$failed check-centroid"; \
	$(MAKE) --no-print-directory check-rings || failed="$$failed check-rings"; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		out=build/signoff-$$name.out; \
		echo "signoff run $$config > $$out"; \
		signoff run $$config 2>&1 | tee $$out; \
		case "$$(tail -n 1 $$out)" in \
			"SIGNOFF PASS "*|"SIGNOFF OPEN "*) ;; \
			*) failed="$$failed $$name";; \
		esac; \
	done; \
	echo; \
	echo "OPEN ITEMS (signoff/pending)"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "no signoff/pending"; fi; \
	echo; \
	if [ -n "$$failed" ]; then echo "make test failed: $$failed"; exit 1; fi; \
	echo "make test passed"

clean:
	rm -rf build
