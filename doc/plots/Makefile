# Datasheet plots, regenerated from schematic runs at tt and from the drawn blocks. Run from the project root with
# make plots (gnuplot comes from scripts/setup.sh --plots).

ROOT  := ../..
OUT   := $(ROOT)/build/plots
LOOP  := $(OUT)/loop/spec/loop/tt_fref_mhz_600.0

.PHONY: all
all: tuning.png lock.png pfd_layout.png cp_layout.png

$(OUT)/tuning.dat: tuning.sp plots.toml $(wildcard $(ROOT)/spice/*.spice)
	mkdir -p $(OUT)
	cd $(ROOT) && signoff sim doc/plots/plots.toml tuning --corner tt --out build/plots/tuning
	grep '^tuning ' $(OUT)/tuning/spec/tuning/tt/run.log | awk '{print $$2, $$3, $$4}' > $@

# signoff sim exits non-zero when the run misses a row of its corner (at tt the power row, listed
# in signoff/pending), and the plot needs only the run's traces: so the recipe goes on past that
# exit and stops instead when the traces were not written (signoff empties the folder first).
$(OUT)/lock.stamp: $(ROOT)/benches/loop.sp $(wildcard $(ROOT)/spice/*.spice)
	mkdir -p $(OUT)
	cd $(ROOT) && { signoff sim signoff/dewtap.toml loop --corner tt --samples 0 --at fref_mhz=600 -j 1 --out build/plots/loop; \
	  echo "signoff sim exited with $$?"; }
	test -s $(LOOP)/loop_error.txt && test -s $(LOOP)/loop_vctrl.txt
	touch $@

tuning.png: tuning.gp $(OUT)/tuning.dat
	gnuplot -e "data='$(OUT)/tuning.dat'" tuning.gp > $@

lock.png: lock.gp $(OUT)/lock.stamp
	gnuplot -e "errors='$(LOOP)/loop_error.txt'; vctrl='$(LOOP)/loop_vctrl.txt'" lock.gp > $@

# layouts, from the GDS that make layout writes
%_layout.png: $(ROOT)/layout/%.py $(ROOT)/layout/geometry.py $(ROOT)/layout/png.py
	$(MAKE) -C $(ROOT)/layout $*
	# a temporary folder of its own, as in the layout Makefile: the kit's cell library writes a fixed file there
	tmp=$$(mktemp -d) && { TMPDIR=$$tmp KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r $(ROOT)/layout/png.py -rd gds=$(abspath $(ROOT))/build/layout/$*.gds -rd png=$(abspath .)/$@; \
	  status=$$?; rm -rf $$tmp; exit $$status; }
