# Preset build rejected by Verilator

The first preset build of the co-simulation library (`make logic-preset PRESET_BAND=12 PRESET_DAC=512`) stopped in Verilator with WIDTHTRUNC errors. A `-G` override is a 32-bit integer, and the wrapper declared its preset parameters as sized vectors (`logic [9:0] PRESET_DAC`). vlnggen still exits with status 0 after a failed build, so the failure showed only as a missing library.

The wrapper `qclk_cosim` now takes its presets as `int` and casts them to the widths of `qclk_logic` at the instance. The make rule checks that the library exists after vlnggen and prints the end of its log when it does not.
