PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIZER = $(PYTHON) -m arrhythmic_sizer
CELLS = vi_converter gmc_integrator current_comparator bias_reference level_down
SOURCES = $(wildcard arrhythmic_sizer/*.py arrhythmic_sizer/cells/*.py arrhythmic_sizer/layout/*.py) \
          targets/asdm1.yaml signoff/asdm1.limits.toml wiring/asdm1.txt

VIEWS = $(CELLS:%=build/views/netlist/%.spice) $(CELLS:%=build/views/layout/%.tcl) \
        build/views/netlist/asdm1.spice build/views/layout/asdm1.tcl \
        build/views/bench/vi.sp build/views/bench/vi_converter.json \
        build/views/bench/gmc.sp build/views/bench/gmc_integrator.json \
        build/views/bench/comparator.sp build/views/bench/current_comparator.json \
        build/views/bench/loop.sp build/views/bench/bias.sp build/views/bench/bias_ramp.sp \
        build/views/bench/bias_forced.sp build/views/bench/bias_reference.json \
        build/views/bench/level.sp build/views/bench/idle.sp build/views/bench/startup.sp \
        build/views/bench/tone.sp build/views/bench/tone_long.sp \
        build/views/bench/asdm1.json
GDS = $(CELLS:%=build/gds/%.gds) build/gds/asdm1.gds
MERGED = $(CELLS:%=build/merged/%.spice) build/merged/asdm1.spice
PICTURES = $(GDS:build/gds/%.gds=build/pictures/%.png)

.PHONY: all views gds extracted check check-ring copy study-vi-accuracy study-comparator-accuracy \
        study-level-accuracy study-loop study-tone-accuracy study-tone-long study-merged \
        study-merge-mismatch spectrum monte-carlo wiring pictures clean

all: views gds extracted

views: build/views/.stamp

build/views/.stamp: $(SOURCES)
	$(SIZER) size targets/asdm1.yaml
	touch $@

gds: $(GDS)

build/gds/%.gds: build/views/.stamp
	$(SIZER) gds $*

# the top cell reads the five cells' GDS
build/gds/asdm1.gds: build/views/.stamp $(CELLS:%=build/gds/%.gds)
	$(SIZER) gds asdm1

# the netlists that the sign-off simulates: Magic's flat extraction with parallel fingers merged
extracted: $(MERGED)

build/merged/%.spice: build/gds/%.gds extract/flat.tcl arrhythmic_sizer/extraction.py
	$(PYTHON) -m arrhythmic_sizer.extraction $*

# the comparator's substrate ring, which extraction cannot see
check-ring: build/gds/current_comparator.gds build/gds/asdm1.gds
	$(KLAYOUT_PYTHON) -m arrhythmic_sizer.ring_check $< current_comparator
	$(KLAYOUT_PYTHON) -m arrhythmic_sizer.ring_check build/gds/asdm1.gds current_comparator

check: all check-ring
	@start=$$(date +%s); \
	$(PYTHON) -m pytest -q; status=$$?; \
	echo "tests: $$(( $$(date +%s) - start )) s wall"; exit $$status
	@start=$$(date +%s); \
	signoff run signoff/asdm1.toml; status=$$?; \
	echo "sign-off: $$(( $$(date +%s) - start )) s wall"; \
	echo "sign-off: CPU time from the shell's times, user then system, of this shell and then of signoff run with every process it started and waited for:"; \
	times; exit $$status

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

# the comparator bench's delays at a 1 ps step against the bench's own settings, outside CI
study-comparator-accuracy: all
	mkdir -p build/study/signoff build/study/bench
	sed 's|deck = "bench/comparator.sp"|deck = "build/study/bench/comparator.sp"|' \
	    signoff/asdm1.toml > build/study/signoff/asdm1.toml
	sed 's/^tran \(.*\) 20p$$/tran \1 1p/' bench/comparator.sp > build/study/bench/comparator.sp
	grep -q '^tran .* 1p$$' build/study/bench/comparator.sp
	signoff sim build/study/signoff/asdm1.toml comparator

# the level bench's delays at a 1 ps maximum step against the bench's own settings, outside CI
study-level-accuracy: all
	mkdir -p build/study/signoff build/study/bench
	sed 's|deck = "bench/level.sp"|deck = "build/study/bench/level.sp"|' \
	    signoff/asdm1.toml > build/study/signoff/asdm1.toml
	sed 's/^tran \(.*\) 10p$$/tran \1 1p/' bench/level.sp > build/study/bench/level.sp
	grep -q '^tran .* 1p$$' build/study/bench/level.sp
	signoff sim build/study/signoff/asdm1.toml level

# the three cells joined as in asdm1, idle at every corner, on their schematics and then on
# their extracted netlists, outside CI
study-loop: all
	mkdir -p build/study/signoff
	cp signoff/asdm1.toml build/study/signoff/loop.toml
	printf '\n[[bench]]\nname = "loop"\ndeck = "bench/loop.sp"\npost = "python3 -m arrhythmic_sizer.bench loop"\n' \
	    >> build/study/signoff/loop.toml
	signoff sim build/study/signoff/loop.toml loop --schematic
	signoff sim build/study/signoff/loop.toml loop

# the tone bench at reltol=1e-5 and a 20 ps maximum step at tt, outside CI; its SNDR and SFDR
# must move by less than 0.5 dB
study-tone-accuracy: all
	mkdir -p build/study/signoff build/study/bench
	sed 's/reltol=1e-4/reltol=1e-5/; s|deck = "bench/tone.sp"|deck = "build/study/bench/tone.sp"\nminutes = 240|' \
	    signoff/asdm1.toml > build/study/signoff/tone_accuracy.toml
	grep -q '^minutes = 240' build/study/signoff/tone_accuracy.toml
	sed 's/^tran 20p \(.*\) 200p$$/tran 20p \1 20p/' bench/tone.sp > build/study/bench/tone.sp
	grep -q '^tran 20p .* 20p$$' build/study/bench/tone.sp
	signoff sim build/study/signoff/tone_accuracy.toml tone --corner tt --samples 0

# the tone bench's long form at tt, outside CI: the full scale from a DC phase, then eight tone
# periods, with SNDR from its own noise bins beside the reading that takes the source's draw out
study-tone-long: all
	mkdir -p build/study/signoff
	cp signoff/asdm1.toml build/study/signoff/tone_long.toml
	printf '\n[[bench]]\nname = "tone_long"\ndeck = "bench/tone_long.sp"\npost = "python3 -m arrhythmic_sizer.bench tone_long"\nminutes = 240\n' \
	    >> build/study/signoff/tone_long.toml
	signoff sim build/study/signoff/tone_long.toml tone_long --corner tt

# the sign-off's configuration without the project's extraction, so that signoff extract and sim
# give Magic's extraction, finger by finger and with the schematic's net names
build/study/signoff/fingers.toml: signoff/asdm1.toml
	mkdir -p $(@D)
	sed '/^extracted = /d; 1i name = "asdm1_fingers"' $< > $@
	! grep -q '^extracted = ' $@

# the same idle and tone decks at tt on Magic's extraction, finger by finger, and on the merged one
# that the sign-off simulates, at reltol=1e-5 with the tone bench at a 20 ps maximum step, where
# one netlist written in another order reads the same, held to the tolerances of the switch; then
# both in one run at the bench's settings with pwm's edges compared, outside CI
study-merged: all build/study/signoff/fingers.toml
	mkdir -p build/study/bench
	sed 's/^tran 20p \(.*\) 200p$$/tran 20p \1 20p/' bench/tone.sp > build/study/bench/tone.sp
	grep -q '^tran 20p .* 20p$$' build/study/bench/tone.sp
	for config in build/study/signoff/fingers.toml signoff/asdm1.toml; do \
	    name=$$(basename $$config .toml); \
	    sed 's/reltol=1e-4/reltol=1e-5/; s|deck = "bench/tone.sp"|deck = "build/study/bench/tone.sp"\nminutes = 240|; 1{/^name = /d}' \
	        $$config | sed "1i name = \"accuracy_$$name\"" > build/study/signoff/accuracy_$$name.toml; \
	    grep -q '^minutes = 240' build/study/signoff/accuracy_$$name.toml || exit 1; \
	done
	signoff sim build/study/signoff/accuracy_fingers.toml idle --corner tt --samples 0
	signoff sim build/study/signoff/accuracy_fingers.toml tone --corner tt --samples 0
	signoff sim build/study/signoff/accuracy_asdm1.toml idle --corner tt --samples 0
	signoff sim build/study/signoff/accuracy_asdm1.toml tone --corner tt --samples 0
	$(PYTHON) -m arrhythmic_sizer.merge_study agree build/signoff/accuracy_fingers \
	    build/signoff/accuracy_asdm1
	signoff extract build/study/signoff/fingers.toml asdm1
	$(PYTHON) -m arrhythmic_sizer.merge_study side build/extracted/asdm1.spice build/merged/asdm1.spice

# 200 fixed-seed samples of the converter's input pair, one side: its 16 fingers one by one, merged
# with mult, and merged without it, outside CI
study-merge-mismatch: build/merged/vi_converter.spice
	$(PYTHON) -m arrhythmic_sizer.merge_study mismatch build/merged/work/vi_converter/vi_converter_flat.spice \
	    --gate inp --fingers 16

# the in-band spectrum of the last sign-off's tone run at tt, as a picture in build/
spectrum:
	$(PYTHON) -m arrhythmic_sizer.plot build/signoff/asdm1/spec/tone/tt --out build/reports/tone_tt.png

# 200 mismatch samples of the idle bench at tt, outside CI, beside the sign-off's 40 of its
# last run
monte-carlo: all
	signoff sim signoff/asdm1.toml idle --corner tt --samples 200
	$(PYTHON) -m arrhythmic_sizer.montecarlo build/signoff/asdm1.sim.idle build/signoff/asdm1 \
	    --out reports/idle_monte_carlo.md

# the wiring table from an extraction of the layout as built; rerun after a change of floorplan,
# then size again
wiring: gds build/study/signoff/fingers.toml
	signoff extract build/study/signoff/fingers.toml asdm1 current_comparator
	$(SIZER) wiring

# every cell's layout drawn with the kit's layer properties
pictures: $(PICTURES)

build/pictures/%.png: build/gds/%.gds
	$(KLAYOUT_PYTHON) -m arrhythmic_sizer.render $< $@

clean:
	rm -rf build
