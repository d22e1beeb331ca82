// Logic against a bit file

`timescale 1ps / 1ps

module gear_tb #(parameter logic LOCKED = 1'b0, parameter logic [5:0] FRACTION = 6'd0,
                 parameter logic [5:0] SIGMA = 6'd0);
  logic clk = 1'b0, rst_n = 1'b1;
  logic i_bit = 1'b0, q_bit = 1'b0, w_bit = 1'b0, early = 1'b0;
  logic [62:0] dac_therm;
  logic [3:0] dac_lsb;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [1:0] coarse, ratio;
  logic bias_en, settle, kick, pump_en, div_en, lock, lol, cal_fail;
  integer file, out, cycles, count, units;
  integer bits [0:3];

  qclk_logic #(.PRESET_ENABLE(1'b1), .PRESET_MANUAL(1'b1), .PRESET_QUICK(1'b1), .PRESET_DAC(10'd480),
              .PRESET_LOCKED(LOCKED), .PRESET_FRACTION(FRACTION), .PRESET_SIGMA(SIGMA)) dut (
      .clk, .rst_n, .i_bit, .q_bit, .w_bit, .early, .div_clk(1'b0),
      .reg_we(1'b0), .reg_addr(3'd6), .reg_wdata(8'd0), .reg_rdata,
      .dac_therm, .dac_lsb, .band, .coarse, .ratio,
      .bias_en, .settle, .kick, .pump_en, .div_en, .lock, .lol, .cal_fail);

  always #1250 clk = !clk;

  initial begin
    file = $fopen("bits.txt", "r");
    out = $fopen("codes.txt", "w");
    count = $fscanf(file, "%d\n", cycles);

    // Pulse reset and let the synchroniser pass its release
    #10 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    for (int cycle = 0; cycle < cycles; cycle++) begin
      count = $fscanf(file, "%d %d %d %d\n", bits[0], bits[1], bits[2], bits[3]);
      if (count != 4) $fatal(1, "bits.txt: line %0d unreadable", cycle + 2);
      #600 {i_bit, q_bit, w_bit, early} = {1'(bits[0]), 1'(bits[1]), 1'(bits[2]), 1'(bits[3])};
      @(posedge clk);
      #10 units = 0;
      for (int k = 0; k < 63; k++) units += dac_therm[k];
      $fwrite(out, "%0d %0d %0d\n", units * 16 + dac_lsb, reg_rdata[7:4], lock);
    end
    $fclose(out);
    $finish;
  end
endmodule
