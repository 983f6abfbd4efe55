# Dewtap build, benches and sign-off

CONFIG   := signoff/dewtap.toml
CORNER   ?= tt

.PHONY: all loop bench test unit signoff behavioural plots crossings clean

# C++ measurements, the loop model around the Verilated logic, and the model bench
all:
	$(MAKE) -C meas
	$(MAKE) -C model
	$(MAKE) -C model/bench

# main job: the whole transistor loop locking at the typical corner
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# one bench at one corner while designing, e.g. make bench BENCH=line CORNER=ss_hot
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# short tests of the measurements and the model
unit: all
	$(MAKE) -C meas test
	$(MAKE) -C model test

# tests: the unit tests, the whole sign-off run, then the list of what is still open
test: unit
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; exit $$status

# loop with behavioural stand-ins, plain ngspice, no kit
behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp

plots:
	$(MAKE) -C doc/plots

clean:
	rm -rf build
