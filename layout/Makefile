# Drawn blocks: one KLayout script a block, GDS into build/layout
ROOT    := $(abspath ..)
OUT     := $(ROOT)/build/layout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
BLOCKS  := pfd cp

.PHONY: all $(BLOCKS) clean

all: $(BLOCKS)

$(BLOCKS): %: $(OUT)/%.gds

$(OUT)/%.gds: %.py geometry.py
	mkdir -p $(OUT)
	cd $(ROOT) && $(KLAYOUT) -r layout/$< -rd out=$@

clean:
	rm -rf $(OUT)
