# Dewtap build, benches and sign-off

CONFIG   := signoff/dewtap.toml
CORNER   ?= tt
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra

.PHONY: all loop bench test signoff pending behavioural plots clean

all:

# main job: the whole transistor loop locking at the typical corner
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# one bench at one corner while designing, e.g. make bench BENCH=line CORNER=ss_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# loop with behavioural stand-ins, plain ngspice, no kit
behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp

# tests: the whole sign-off run, then the list of what is still open
test: all
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; exit $$status

plots:
	$(MAKE) -C doc/plots

clean:
	rm -rf build
