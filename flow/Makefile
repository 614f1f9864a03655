# ==============================================================================
# Makefile   minocta_ctrl through the stock OpenROAD flow
# ==============================================================================

FLOW_HOME ?= /opt/orfs/flow
ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
WORK      ?= $(ROOT)/build/flow/orfs
CORES     ?= 3
CONFIG    ?= $(ROOT)/flow/config.mk

# Yosys's abc hangs on a long TMPDIR
ORFS = TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CONFIG) \
       WORK_HOME=$(WORK) NUM_CORES=$(CORES)

.PHONY: all clean

all:
	$(ORFS)

clean:
	rm -rf $(WORK)
