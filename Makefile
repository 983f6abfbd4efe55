# Dewtap build, benches and sign-off

CONFIG   := signoff/dewtap.toml
CORNER   ?= tt
METERED  := dewtap line

.PHONY: all loop bench test unit meter signoff behavioural plots crossings layout figures clean

# C++ measurements, the loop model around the Verilated logic, the model bench, and the
# metered netlists regenerated into build/metered
all: build/scripts/figures build/scripts/meter $(METERED:%=build/metered/%.spice)
	$(MAKE) -C meas
	$(MAKE) -C model
	$(MAKE) -C model/bench

build/scripts/figures: scripts/figures.cpp
	mkdir -p build/scripts
	g++ -std=c++17 -O2 -Wall -Wextra -o $@ $<

build/scripts/meter: scripts/meter.cpp
	mkdir -p build/scripts
	g++ -std=c++17 -O2 -Wall -Wextra -o $@ $<

build/scripts/meter_tests: scripts/tests/meter_test.cpp scripts/meter.cpp
	mkdir -p build/scripts
	g++ -std=c++17 -O2 -Wall -Wextra -o $@ $<

# The loop bench reads power by block from benches/metered, copies of the netlists in spice/
# with a 0 V source in each block's supply. `make meter` rewrites them after a change in spice/.
build/metered/%.spice: spice/%.spice build/scripts/meter
	mkdir -p build/metered
	build/scripts/meter $< $@

meter: $(METERED:%=build/metered/%.spice)
	mkdir -p benches/metered
	cp $^ benches/metered/

# figures document from the logs of one signoff run, e.g.
# make figures RUN=/tmp/clone/build/signoff/dewtap/spec LABEL="the CI run of commit abc1234"
PARTS := line pump detect clocking model logic vmon startup dca dutydet sacmp corrector
figures: build/scripts/figures
	build/scripts/figures '$(RUN)' '$(LABEL)' signoff/dewtap.limits.toml \
	  $(PARTS:%=signoff/parts/%.toml) > doc/figures.md.new
	mv doc/figures.md.new doc/figures.md

# main job: one whole transistor loop at 600 MHz, nominal devices, locking at the typical corner
# The drawn pump and detector are simulated from their GDS, so the layout is built first.
loop: all layout
	signoff sim $(CONFIG) loop --corner $(CORNER) --samples 0 --at fref_mhz=600 -j 1 --out build/loop/$(CORNER)

# one bench at one corner while designing, e.g. make bench BENCH=line CORNER=ss_hot
bench: all layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# short tests of the measurements, the model and the meter generator, and the committed
# metered netlists against their sources
unit: all build/scripts/meter_tests
	build/scripts/meter_tests
	@for block in $(METERED); do \
	  cmp build/metered/$$block.spice benches/metered/$$block.spice || \
	  { echo "benches/metered/$$block.spice differs from spice/$$block.spice metered: run make meter"; exit 1; }; \
	done
	$(MAKE) -C meas test
	$(MAKE) -C model test
	$(MAKE) -C model/bench test

# drawn blocks, GDS into build/layout
layout:
	$(MAKE) -C layout

# tests: the unit tests, sign-off on every configuration in signoff/, then the list of what is still open
test: unit layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $$config"; start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	echo; echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; exit $$status

# loop with behavioural stand-ins, plain ngspice, no kit
behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp

plots:
	$(MAKE) -C doc/plots

clean:
	rm -rf build
