export DESIGN_NAME = debounce
export DESIGN_NICKNAME = debounce
export PLATFORM = hush

export HUSH_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
export PLATFORM_DIR = $(HUSH_ROOT)/platform/hush

export VERILOG_FILES = $(HUSH_ROOT)/block/debounce/debounce.sv
export SDC_FILE = $(HUSH_ROOT)/block/debounce/debounce.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4.07
