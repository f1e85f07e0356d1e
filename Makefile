PYTHON ?= python3
SIZER = $(PYTHON) -m arrhythmic_sizer
CELLS = vi_converter gmc_integrator
SOURCES = $(wildcard arrhythmic_sizer/*.py arrhythmic_sizer/cells/*.py) targets/asdm1.yaml \
          signoff/asdm1.limits.toml

VIEWS = $(CELLS:%=build/views/netlist/%.spice) $(CELLS:%=build/views/layout/%.tcl) \
        build/views/bench/vi.sp build/views/bench/vi_converter.json \
        build/views/bench/gmc.sp build/views/bench/gmc_integrator.json
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: all views gds check copy study-vi-accuracy clean

all: views gds

views: build/views/.stamp

build/views/.stamp: $(SOURCES)
	$(SIZER) size targets/asdm1.yaml
	touch $@

gds: $(GDS)

build/gds/%.gds: build/views/.stamp
	$(SIZER) gds $*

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

# the vi bench at reltol=1e-5 and a 2 ns step, outside CI; its figures must not move
study-vi-accuracy: all
	mkdir -p build/study/signoff build/study/bench
	sed 's/reltol=1e-4/reltol=1e-5/; s|deck = "bench/vi.sp"|deck = "build/study/bench/vi.sp"|' \
	    signoff/asdm1.toml > build/study/signoff/asdm1.toml
	sed 's/^tran 10n \(.*\) 10n$$/tran 2n \1 2n/' bench/vi.sp > build/study/bench/vi.sp
	grep -q '^tran 2n' build/study/bench/vi.sp
	signoff sim build/study/signoff/asdm1.toml vi

clean:
	rm -rf build
