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

# The kit's cell library, loaded at KLayout's start, writes and then removes a fixed file
# (via_stack_code_pre.py) in the temporary folder, so two KLayout runs that share that folder
# can remove each other's file. Each run here gets a folder of its own.
$(OUT)/%.gds: %.py geometry.py
	mkdir -p $(OUT)
	tmp=$$(mktemp -d) && cd $(ROOT) && { TMPDIR=$$tmp $(KLAYOUT) -r layout/$< -rd out=$@; \
	  status=$$?; rm -rf $$tmp; exit $$status; }

clean:
	rm -rf $(OUT)
