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

# tests: the unit tests, sign-off on every configuration in signoff/, then the list of what is
# still open. The unit tests and the layout build on every core. dewtap, the longest, prints as
# it runs; the drawn blocks' configurations (cp, pfd) run beside it and print after it.
# signoff gives each planted fault of a configuration an equal share of its jobs, and dewtap
# plants three, so the job count is the core count rounded up to a multiple of three: on eight
# cores nine jobs let the pump fault's model bench run its three corners at once, not two and
# then one.
JOBS := $(shell n=$$(nproc); echo $$(( (n + 2) / 3 * 3 )))
TOPCONFIG := signoff/dewtap.toml
test:
	$(MAKE) -j$$(nproc) unit layout
	@mkdir -p build/test; rm -f build/test/*; status=0; \
	others=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(TOPCONFIG)) continue ;; esac; \
	  others="$$others $$config"; name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run -j $(JOBS) $$config > build/test/$$name.log 2>&1; \
	    echo $$? > build/test/$$name.rc; echo $$(( $$(date +%s) - start )) > build/test/$$name.took ) & \
	done; \
	echo "== $(TOPCONFIG)"; start=$$(date +%s); \
	signoff run -j $(JOBS) $(TOPCONFIG) || status=1; \
	echo "== $(TOPCONFIG) took $$(( $$(date +%s) - start )) s"; \
	wait; \
	for config in $$others; do \
	  name=$$(basename $$config .toml); \
	  echo "== $$config (run beside $(TOPCONFIG))"; \
	  cat build/test/$$name.log 2>/dev/null || echo "$$config: no log"; \
	  rc=$$(cat build/test/$$name.rc 2>/dev/null || echo missing); \
	  [ "$$rc" = 0 ] || { echo "$$config: signoff exited with $$rc"; status=1; }; \
	  echo "== $$config took $$(cat build/test/$$name.took 2>/dev/null || echo an unknown number of) s"; \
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
