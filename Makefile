PYTHON ?= python3
SIZER = $(PYTHON) -m arrhythmic_sizer
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = vi_converter
SOURCES = $(wildcard arrhythmic_sizer/*.py arrhythmic_sizer/cells/*.py) targets/asdm1.yaml \
          signoff/asdm1.limits.toml

VIEWS = $(CELLS:%=build/views/netlist/%.spice) $(CELLS:%=build/views/layout/%.tcl) \
        build/views/bench/vi.sp build/views/bench/vi_converter.json
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: all views gds check tests signoff copy clean

all: views gds

views: build/views/.stamp

build/views/.stamp: $(SOURCES)
	$(SIZER) size targets/asdm1.yaml
	touch $@

gds: $(GDS)

build/gds/%.gds: build/views/.stamp
	mkdir -p build/gds build/magic
	cd build/magic && $(MAGIC) ../views/layout/$*.tcl > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

check: all
	@start=$$(date +%s); \
	$(PYTHON) -m pytest -q; status=$$?; \
	echo "tests: $$(( $$(date +%s) - start )) s wall"; exit $$status
	@start=$$(date +%s); \
	signoff run signoff/asdm1.toml; status=$$?; \
	echo "sign-off: $$(( $$(date +%s) - start )) s wall"; exit $$status

# refresh the committed copies that the sign-off holds equal to the built views
copy: views
	cp build/views/netlist/*.spice netlist/
	cp build/views/layout/*.tcl layout/
	cp build/views/bench/* bench/

clean:
	rm -rf build
