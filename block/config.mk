# ORFS design configuration of the routed block; `make block` runs it
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT   := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME = bl_block
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/bl_block.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# the row cells as just built
export ADDITIONAL_SITES     = bl_site
export ADDITIONAL_LEFS      = $(PROJECT)/build/lef/bl_site.lef \
                              $(PROJECT)/build/lef/bl_iso_and_x1.lef \
                              $(PROJECT)/build/lef/bl_hdrsw_x2.lef \
                              $(PROJECT)/build/lef/bl_rlat_r2_x1.lef
export ADDITIONAL_LIBS      = $(PROJECT)/build/lib/tt/blstash_tt.lib
export ADDITIONAL_TYP_LIBS  = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(PROJECT)/build/lib/ss/blstash_ss.lib
export ADDITIONAL_GDS       = $(PROJECT)/build/gds/bl_iso_and_x1.gds \
                              $(PROJECT)/build/gds/bl_hdrsw_x2.gds \
                              $(PROJECT)/build/gds/bl_rlat_r2_x1.gds

# 10 double rows of 7.56 um; x on the 0.48 um site grid
export DIE_AREA  = 0 0 120.96 98.28
export CORE_AREA = 10.08 11.34 110.88 86.94
export PLACE_DENSITY = 0.60

# supplies: pdngen inserts the switches, then the Metal3 VDDR straps and their Via2s
export BLOCK_SWITCH         = bl_hdrsw_x2
export PDN_TCL              = $(BLOCK_DIR)/pdn.tcl
export POST_PDN_TCL         = $(BLOCK_DIR)/post_pdn.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BLOCK_DIR)/vias.tcl
export PWR_NETS_VOLTAGES    = VDDR 1.2
export IR_DROP_LAYER        = Metal2

# metal fill as the platform fills
export USE_FILL = 1

# always-on nets: no port buffers, dont_touch on these ports' nets and the DAISY chain
export BLOCK_ALWAYS_ON   = ISO SLEEP SAVE SLEEP_ACK count* sout
export DONT_BUFFER_PORTS = 1
