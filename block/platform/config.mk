# ----------------------------------------------------------------------------
# config.mk
# OpenROAD-flow-scripts platform of the irstack HV cells on IHP SG13G2
# ----------------------------------------------------------------------------
#
# make block assembles this platform under build/platform at run time: these
# files, the kit's technology LEF and KLayout files, and the library's LEF,
# Liberty and GDS just built under build/. Nothing of the kit is committed.

export PROCESS = ihp-sg13g2

# ----------------------------------------------------------------------------
# Technology and library
# ----------------------------------------------------------------------------

export TECH_LEF        = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF          = $(PLATFORM_DIR)/lef/irstack_hv_site.lef
export ADDITIONAL_LEFS = $(wildcard $(PLATFORM_DIR)/lef/hv_*.lef)
export TYP_LIB_FILES   = $(PLATFORM_DIR)/lib/irstack_hv_typ_3p30V_25C.lib
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/irstack_hv_slow_3p00V_125C.lib
export LIB_FILES       = $(TYP_LIB_FILES)
export GDS_FILES       = $(wildcard $(PLATFORM_DIR)/gds/*.gds)

export PLACE_SITE = HvCoreSite

# Tap and fill are no logic cells
export DONT_USE_CELLS = hv_tap hv_fill_1

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

export MIN_BUF_CELL_AND_PORTS = hv_buf_2 A X
export ABC_DRIVER_CELL        = hv_buf_2
export ABC_LOAD_IN_FF         = 5.0

export TIEHI_CELL_AND_PORT    = hv_tiehi L_HI
export TIELO_CELL_AND_PORT    = hv_tielo L_LO

# Full adders found by extract_fa, every bit on hv_fa_1
export ADDER_MAP_FILE         = $(PLATFORM_DIR)/cells_adders.v

ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)
  ifneq ($(wildcard $(SDC_FILE)),)
    export ABC_CLOCK_PERIOD_IN_PS ?= $(shell sed -nE "s/^set clk_period (.+)|.* -period (.+) .*/\1\2/p" $(SDC_FILE) | head -1 | awk '{print $$1*1000}')
  endif
endif

# ----------------------------------------------------------------------------
# Floorplan, taps and power
# ----------------------------------------------------------------------------

export MAKE_TRACKS   = $(PLATFORM_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export TAPCELL_TCL   = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL       = $(PLATFORM_DIR)/pdn.tcl

export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal2

# Every Activ within this distance of a tie (review finding R9); the kit's
# LU.a and LU.b allow 20 um
export TAP_REACH = 18.0

# ----------------------------------------------------------------------------
# Place and route
# ----------------------------------------------------------------------------

export PLACE_DENSITY     ?= 0.60

# Timing-driven placement rebuffers with more than one buffer size; with
# hv_buf_2 alone it stops at RSZ-2008 (wire step options empty)
export GPL_TIMING_DRIVEN  = 0

export FILL_CELLS         = hv_fill_1
export MIN_ROUTING_LAYER  = Metal2
export MAX_ROUTING_LAYER  = Metal5

# The library has no antenna diode yet (signoff/pending)
export SKIP_ANTENNA_REPAIR = 1

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
