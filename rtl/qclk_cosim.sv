// qclk logic for d_cosim

`timescale 1ps / 1ps

module qclk_cosim #(
    parameter int PRESET_ENABLE = 0,
    parameter int PRESET_MANUAL = 0,
    parameter int PRESET_QUICK  = 0,
    parameter int PRESET_BAND   = 16,
    parameter int PRESET_COARSE = 2,
    parameter int PRESET_DAC    = 512,
    parameter int PRESET_RATIO  = 2,
    parameter int PRESET_LOCKED = 0,
    parameter int PRESET_FRACTION = 0,
    parameter int PRESET_SIGMA  = 0
) (
    input  logic [5:0]  in_bits,
    output logic [27:0] out_therm_high,
    output logic [27:0] out_therm_low,
    output logic [27:0] out_control
);

  logic clk, i_bit, q_bit, w_bit, early, div_clk;
  logic [62:0] dac_therm;
  logic [3:0] dac_lsb;
  logic [4:0] band;
  logic [1:0] coarse, ratio;
  logic bias_en, settle, kick, pump_en, div_en, lock, lol, cal_fail;
  logic [7:0] reg_rdata;

  assign {clk, i_bit, q_bit, w_bit, early, div_clk} = in_bits;

  // Hold reset for the first four reference cycles, or none from a locked preset
  // The netlist has no reset pin. The reset is asserted by an edge at time
  // zero, so the outputs show their preset values from the first evaluation.
  // A locked preset continues a running loop, so its reset ends at the first
  // edge and the accumulator steps from the fourth, after the synchroniser.
  /* verilator lint_off PROCASSINIT */
  logic [2:0] por_count = 3'd0;
  logic rst_n = 1'b1;
  /* verilator lint_on PROCASSINIT */

  // Start the synchroniser released so that the edge reaches every flop
  initial begin
    logic_core.rst_pipe = 2'b11;
    rst_n = 1'b0;
  end

  always_ff @(posedge clk)
    if (PRESET_LOCKED == 0 && !por_count[2]) por_count <= por_count + 3'd1;
    else rst_n <= 1'b1;

  qclk_logic #(
      .PRESET_ENABLE(1'(PRESET_ENABLE)),
      .PRESET_MANUAL(1'(PRESET_MANUAL)),
      .PRESET_QUICK (1'(PRESET_QUICK)),
      .PRESET_BAND  (5'(PRESET_BAND)),
      .PRESET_COARSE(2'(PRESET_COARSE)),
      .PRESET_DAC   (10'(PRESET_DAC)),
      .PRESET_RATIO (2'(PRESET_RATIO)),
      .PRESET_LOCKED(1'(PRESET_LOCKED)),
      .PRESET_FRACTION(6'(PRESET_FRACTION)),
      .PRESET_SIGMA (6'(PRESET_SIGMA))
  ) logic_core (
      .clk, .rst_n, .i_bit, .q_bit, .w_bit, .early, .div_clk,
      .reg_we(1'b0), .reg_addr(3'd0), .reg_wdata(8'd0), .reg_rdata,
      .dac_therm, .dac_lsb, .band, .coarse, .ratio,
      .bias_en, .settle, .kick, .pump_en, .div_en, .lock, .lol, .cal_fail
  );

  // Pack t1 first to match the port order of the netlist
  // Each port stays below 32 bits because the Verilator shim builds its
  // bit masks from a plain int.
  logic [83:0] packed_out;
  logic [62:0] therm_reversed;

  always_comb
    for (int k = 0; k < 63; k++) therm_reversed[62-k] = dac_therm[k];

  assign packed_out = {therm_reversed, dac_lsb[0], dac_lsb[1], dac_lsb[2], dac_lsb[3],
                       band[0], band[1], band[2], band[3], band[4],
                       coarse[0], coarse[1], ratio[0], ratio[1],
                       bias_en, settle, kick, pump_en, div_en, lock, lol, cal_fail};
  assign {out_therm_high, out_therm_low, out_control} = packed_out;

  logic unused;
  assign unused = ^reg_rdata;

endmodule
