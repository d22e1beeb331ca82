# Logic co-simulation libraries for ngspice

LOGIC_SOURCES := rtl/qclk_logic.sv rtl/qclk_cosim.sv
LOGIC_DIR := build/logic

PRESET_BAND ?= 16
PRESET_COARSE ?= 2
PRESET_DAC ?= 512
PRESET_RATIO ?= 2
PRESET_LOCKED ?= 0
PRESET_FRACTION ?= 0
PRESET_SIGMA ?= 0
LOGIC_PRESET_DIR := $(LOGIC_DIR)/preset_b$(PRESET_BAND)_c$(PRESET_COARSE)_d$(PRESET_DAC)_r$(PRESET_RATIO)_l$(PRESET_LOCKED)_f$(PRESET_FRACTION)_s$(PRESET_SIGMA)
LOGIC_PRESET_FLAGS := -GPRESET_ENABLE=1 -GPRESET_MANUAL=1 -GPRESET_QUICK=1 \
	-GPRESET_BAND=$(PRESET_BAND) -GPRESET_COARSE=$(PRESET_COARSE) \
	-GPRESET_DAC=$(PRESET_DAC) -GPRESET_RATIO=$(PRESET_RATIO) -GPRESET_LOCKED=$(PRESET_LOCKED) \
	-GPRESET_FRACTION=$(PRESET_FRACTION) -GPRESET_SIGMA=$(PRESET_SIGMA)
# Each loop run builds two preset libraries and calls them only at the logic's input events, so
# they are compiled without optimisation: 8.8 against 12.6 CPU-seconds of vlnggen a build (hand runs)
LOGIC_PRESET_CFLAGS := --CFLAGS -O0

.PHONY: logic logic-preset logic-lint

# Build one library with vlnggen, then write the model card that points at it
# vlnggen names its output after the first .v file and exits 0 on a failed
# build, so the wrapper is copied in as qclk_cosim.v and the library is tested.
define logic_build
	rm -rf $(1)
	mkdir -p $(1)
	cp rtl/qclk_cosim.sv $(1)/qclk_cosim.v
	cd $(1) && ngspice -b vlnggen -- --x-initial 0 --top-module qclk_cosim $(2) \
		$(CURDIR)/rtl/qclk_logic.sv qclk_cosim.v > vlnggen.log 2>&1
	@test -s $(1)/qclk_cosim.so || (tail -20 $(1)/vlnggen.log; echo "logic: vlnggen failed in $(1)"; false)
	printf '.model qclk_logic_lib d_cosim simulation="%s" delay=1e-12\n' \
		"$(abspath $(1))/qclk_cosim.so" > $(1)/model.spice
	@echo "logic: $(1)/qclk_cosim.so"
endef

logic: $(LOGIC_DIR)/qclk_cosim.so

$(LOGIC_DIR)/qclk_cosim.so: $(LOGIC_SOURCES) rtl/rtl.mk
	$(call logic_build,$(LOGIC_DIR)/default,)
	cp $(LOGIC_DIR)/default/qclk_cosim.so $@
	printf '.model qclk_logic_lib d_cosim simulation="%s" delay=1e-12\n' \
		"$(abspath $@)" > $(LOGIC_DIR)/model.spice

# Preset start for the transistor loop: make logic-preset PRESET_BAND=12 PRESET_DAC=600
logic-preset: $(LOGIC_PRESET_DIR)/qclk_cosim.so

$(LOGIC_PRESET_DIR)/qclk_cosim.so: $(LOGIC_SOURCES) rtl/rtl.mk
	$(call logic_build,$(LOGIC_PRESET_DIR),$(LOGIC_PRESET_FLAGS) $(LOGIC_PRESET_CFLAGS))

logic-lint:
	verilator --lint-only -Wall --top-module qclk_cosim $(LOGIC_SOURCES)
