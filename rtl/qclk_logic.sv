// qclk loop logic

`timescale 1ps / 1ps

module qclk_logic #(
    parameter logic       PRESET_ENABLE = 1'b0,
    parameter logic       PRESET_MANUAL = 1'b0,
    parameter logic       PRESET_QUICK  = 1'b0,
    parameter logic [4:0] PRESET_BAND   = 5'd16,
    parameter logic [1:0] PRESET_COARSE = 2'd2,
    parameter logic [9:0] PRESET_DAC    = 10'd512,
    parameter logic [1:0] PRESET_RATIO  = 2'd2,
    parameter int         SETTLE_CYCLES = 64,
    parameter logic       PRESET_LOCKED = 1'b0,
    parameter logic [5:0] PRESET_FRACTION = 6'd0,
    parameter logic [5:0] PRESET_SIGMA  = 6'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        i_bit,
    input  logic        q_bit,
    input  logic        w_bit,
    input  logic        early,
    input  logic        div_clk,
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    output logic [62:0] dac_therm,
    output logic [3:0]  dac_lsb,
    output logic [4:0]  band,
    output logic [1:0]  coarse,
    output logic [1:0]  ratio,
    output logic        bias_en,
    output logic        settle,
    output logic        kick,
    output logic        pump_en,
    output logic        div_en,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

  localparam int STEP_SETTLE = 8;
  localparam int STEP_COUNT = 32;
  localparam logic [7:0] TARGET_COUNT = 8'd32;
  localparam int LOCK_CYCLES = 64;
  localparam int RAIL_CYCLES = 64;
  localparam int ACQUIRE_LIMIT = 4096;
  localparam int SEARCH_RETRIES = 3;
  localparam logic PRESET_RUN = PRESET_ENABLE && PRESET_MANUAL && PRESET_QUICK;
  localparam logic PRESET_LOCK = PRESET_RUN && PRESET_LOCKED;

  localparam logic [2:0] ADDR_CTRL = 3'd0;
  localparam logic [2:0] ADDR_RATIO = 3'd1;
  localparam logic [2:0] ADDR_BAND = 3'd2;
  localparam logic [2:0] ADDR_GEAR = 3'd3;
  localparam logic [2:0] ADDR_DACLO = 3'd4;
  localparam logic [2:0] ADDR_DACHI = 3'd5;
  localparam logic [2:0] ADDR_STATUS = 3'd6;

  typedef enum logic [3:0] {
    IDLE    = 4'd0,
    SETTLE  = 4'd1,
    COARSE  = 4'd2,
    BAND    = 4'd3,
    ENDBAND = 4'd4,
    ACQUIRE = 4'd5,
    TRACK   = 4'd6,
    LOCK    = 4'd7
  } state_t;

  // Synchronise reset release
  logic [1:0] rst_pipe;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else rst_pipe <= {rst_pipe[0], 1'b1};

  assign rst_sync_n = rst_pipe[1];

  // Capture sampler bits mid-cycle
  // The samplers resolve within half a cycle after the rising edge, so they
  // are taken on the falling edge. The early bit is only guaranteed in the
  // second half of the cycle and is taken on the rising edge instead.
  logic i_neg, q_neg, w_neg;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) {i_neg, q_neg, w_neg} <= 3'b000;
    else {i_neg, q_neg, w_neg} <= {i_bit, q_bit, w_bit};

  // Count divider cycles in Gray code
  logic [1:0] div_rst_pipe;
  logic       div_rst_n;
  logic [7:0] div_bin, div_gray;

  always_ff @(posedge div_clk or negedge rst_sync_n)
    if (!rst_sync_n) div_rst_pipe <= 2'b00;
    else div_rst_pipe <= {div_rst_pipe[0], 1'b1};

  assign div_rst_n = div_rst_pipe[1];

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      div_bin  <= '0;
      div_gray <= '0;
    end else begin
      div_bin  <= div_bin + 8'd1;
      div_gray <= (div_bin + 8'd1) ^ ((div_bin + 8'd1) >> 1);
    end

  // Bring the count onto the reference clock
  logic [7:0] gray_meta, gray_sync, count_now;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) {gray_meta, gray_sync} <= '0;
    else {gray_meta, gray_sync} <= {div_gray, gray_meta};

  always_comb
    for (int k = 0; k < 8; k++) count_now[k] = ^(gray_sync >> k);

  // Registers
  logic       enable, band_manual, gear_manual, quick;
  logic [1:0] ratio_reg;
  logic [4:0] band_reg;
  logic [1:0] coarse_reg;
  logic [3:0] gear_acquire, gear_track;
  logic [9:0] dac_preset;
  logic       restart;
  logic       lol_clear;
  state_t     state;
  logic [4:0] band_use;
  logic [1:0] coarse_use;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      enable       <= PRESET_ENABLE;
      band_manual  <= PRESET_MANUAL;
      gear_manual  <= 1'b0;
      quick        <= PRESET_QUICK;
      ratio_reg    <= PRESET_RATIO;
      band_reg     <= PRESET_BAND;
      coarse_reg   <= PRESET_COARSE;
      gear_acquire <= 4'd6;
      gear_track   <= 4'd0;
      dac_preset   <= PRESET_DAC;
      restart      <= 1'b0;
      lol_clear    <= 1'b0;
    end else begin
      restart   <= 1'b0;
      lol_clear <= 1'b0;
      if (reg_we)
        case (reg_addr)
          ADDR_CTRL: begin
            enable      <= reg_wdata[0];
            band_manual <= reg_wdata[1];
            gear_manual <= reg_wdata[2];
            restart     <= reg_wdata[3];
            quick       <= reg_wdata[4];
          end
          ADDR_RATIO: begin
            ratio_reg <= reg_wdata[1:0];
            restart   <= 1'b1;
          end
          ADDR_BAND: begin
            band_reg   <= reg_wdata[4:0];
            coarse_reg <= reg_wdata[6:5];
            restart    <= 1'b1;
          end
          ADDR_GEAR: begin
            gear_acquire <= reg_wdata[3:0];
            gear_track   <= reg_wdata[7:4];
          end
          ADDR_DACLO: dac_preset[7:0] <= reg_wdata;
          ADDR_DACHI: dac_preset[9:8] <= reg_wdata[1:0];
          ADDR_STATUS: lol_clear <= reg_wdata[1];
          default: ;
        endcase
    end

  always_comb
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {3'b000, quick, 1'b0, gear_manual, band_manual, enable};
      ADDR_RATIO:  reg_rdata = {6'b0, ratio_reg};
      ADDR_BAND:   reg_rdata = {1'b0, coarse_use, band_use};
      ADDR_GEAR:   reg_rdata = {gear_track, gear_acquire};
      ADDR_DACLO:  reg_rdata = dac_preset[7:0];
      ADDR_DACHI:  reg_rdata = {6'b0, dac_preset[9:8]};
      ADDR_STATUS: reg_rdata = {state, 1'b0, cal_fail, lol, lock};
      default:     reg_rdata = 8'h00;
    endcase

  // Decode the handover condition
  logic aligned, step_down;

  assign aligned   = w_neg && !q_neg;
  assign step_down = aligned ? i_neg : early;

  // Sequencer
  logic [5:0]  step_timer;
  logic [2:0]  search_bit;
  logic [7:0]  count_start, count_window;
  logic [6:0]  settle_timer;
  logic [12:0] acquire_timer;
  logic [6:0]  lock_count;
  logic [6:0]  rail_count;
  logic [1:0]  retries;
  logic        last_i;
  logic        last_aligned;
  logic        sign_change;
  logic        descent_armed;
  logic        gear_last;
  logic [3:0]  gear_now;
  logic        outside_once;
  logic        at_rail;
  logic        too_fast, too_slow;
  logic [15:0] acc;

  assign count_window = count_now - count_start;
  assign too_fast = count_window > TARGET_COUNT;
  assign too_slow = count_window < TARGET_COUNT;
  assign at_rail = (acc == 16'h0000) || (acc == 16'hFFFF);

  // Keep or drop the trial bit, then set the next one
  // A slow ring keeps a coarse bit (more current) and a fast ring keeps a
  // band bit (more capacitance).
  logic [1:0] coarse_kept, coarse_next;
  logic [4:0] band_kept, band_next;

  always_comb begin
    coarse_kept = coarse_use;
    if (!too_slow) coarse_kept[search_bit[0]] = 1'b0;
    coarse_next = coarse_kept;
    if (search_bit != 3'd0) coarse_next[0] = 1'b1;

    band_kept = band_use;
    if (!too_fast) band_kept[search_bit] = 1'b0;
    band_next = band_kept;
    if (search_bit != 3'd0) band_next[search_bit-3'd1] = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state         <= PRESET_LOCK ? LOCK : PRESET_RUN ? ACQUIRE : IDLE;
      step_timer    <= '0;
      search_bit    <= '0;
      count_start   <= '0;
      settle_timer  <= '0;
      acquire_timer <= '0;
      lock_count    <= '0;
      rail_count    <= '0;
      retries       <= '0;
      last_i        <= 1'b0;
      outside_once  <= 1'b0;
      band_use      <= PRESET_BAND;
      coarse_use    <= PRESET_COARSE;
      lol           <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      if (lol_clear) lol <= 1'b0;

      if (!enable) begin
        state    <= IDLE;
        cal_fail <= 1'b0;
      end else if (restart || state == IDLE) begin
        // Restart from the settle, or skip to acquisition on a preset start
        settle_timer  <= '0;
        step_timer    <= '0;
        acquire_timer <= '0;
        lock_count    <= '0;
        rail_count    <= '0;
        retries       <= '0;
        cal_fail      <= 1'b0;
        lol           <= 1'b0;
        if (band_manual) begin
          band_use   <= band_reg;
          coarse_use <= coarse_reg;
        end
        if (state == IDLE && !quick) state <= SETTLE;
        else if (band_manual) state <= ACQUIRE;
        else begin
          state      <= COARSE;
          search_bit <= 3'd1;
          coarse_use <= 2'b10;
          band_use   <= 5'd16;
        end
      end else
        case (state)
          SETTLE: begin
            settle_timer <= settle_timer + 7'd1;
            if (settle_timer == 7'(SETTLE_CYCLES - 1)) begin
              if (band_manual) state <= ACQUIRE;
              else begin
                state      <= COARSE;
                search_bit <= 3'd1;
                coarse_use <= 2'b10;
                band_use   <= 5'd16;
              end
            end
          end

          // Successive approximation over coarse, then band
          COARSE, BAND, ENDBAND: begin
            step_timer <= step_timer + 6'd1;
            if (step_timer == 6'(STEP_SETTLE - 1)) count_start <= count_now;
            if (step_timer == 6'(STEP_SETTLE + STEP_COUNT - 1)) begin
              step_timer <= '0;
              if (state == COARSE) begin
                coarse_use <= coarse_next;
                if (search_bit == 3'd0) begin
                  state      <= BAND;
                  search_bit <= 3'd4;
                end else search_bit <= 3'd0;
              end else if (state == BAND) begin
                band_use <= band_next;
                if (search_bit != 3'd0) search_bit <= search_bit - 3'd1;
                else if (band_kept == 5'd0 || band_kept == 5'd31) state <= ENDBAND;
                else state <= ACQUIRE;
              end else begin
                if ((band_use == 5'd0 && too_slow) || (band_use == 5'd31 && too_fast))
                  cal_fail <= 1'b1;
                state <= ACQUIRE;
              end
            end
          end

          ACQUIRE, TRACK, LOCK: begin
            // Time out an acquisition that never locks
            if (state != LOCK) begin
              if (acquire_timer == 13'(ACQUIRE_LIMIT - 1)) cal_fail <= 1'b1;
              else acquire_timer <= acquire_timer + 13'd1;
            end

            // Restart the searches after a long stay on a rail
            if (state == ACQUIRE && at_rail) rail_count <= rail_count + 7'd1;
            else rail_count <= '0;
            if (rail_count == 7'(RAIL_CYCLES - 1)) begin
              rail_count <= '0;
              if (band_manual || retries == 2'(SEARCH_RETRIES - 1)) cal_fail <= 1'b1;
              else begin
                retries       <= retries + 2'd1;
                acquire_timer <= '0;
                step_timer    <= '0;
                state         <= COARSE;
                search_bit    <= 3'd1;
                coarse_use    <= 2'b10;
                band_use      <= 5'd16;
              end
            end

            // Go to tracking on a sign change taken in the last gear above it
            if (aligned) last_i <= i_neg;
            if (state == ACQUIRE && sign_change && descent_armed && gear_last) begin
              state      <= TRACK;
              lock_count <= '0;
            end

            // Count aligned cycles towards lock
            if (state == TRACK) begin
              if (!aligned) lock_count <= '0;
              else if (lock_count == 7'(LOCK_CYCLES - 1)) begin
                if (!cal_fail) state <= LOCK;
              end else lock_count <= lock_count + 7'd1;
            end

            // Detect loss of lock
            outside_once <= state == LOCK && !w_neg;
            if (state == LOCK && !w_neg && outside_once) begin
              lol           <= 1'b1;
              state         <= ACQUIRE;
              acquire_timer <= '0;
            end
          end

          default: state <= IDLE;
        endcase
    end

  // Accumulator with saturation at both rails
  logic [3:0]  gear;
  logic [16:0] step, acc_wide;
  logic [15:0] acc_next;
  logic        acc_run;

  assign acc_run = state == ACQUIRE || state == TRACK || state == LOCK;

  always_comb begin
    if (gear_manual || q_neg) gear = gear_acquire;
    else if (state == ACQUIRE) gear = gear_now;
    else gear = gear_track;
    step = 17'd1 << gear;
    if (step_down) begin
      acc_wide = 17'(acc) - step;
      acc_next = acc_wide[16] ? 16'h0000 : acc_wide[15:0];
    end else begin
      acc_wide = 17'(acc) + step;
      acc_next = acc_wide[16] ? 16'hFFFF : acc_wide[15:0];
    end
  end

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) acc <= {PRESET_DAC, PRESET_FRACTION};
    else if (restart || !acc_run) acc <= {dac_preset, 6'd0};
    else acc <= acc_next;

  // Drop the gear on sign changes of i_bit
  // A sign change counts only between two aligned cycles, and the first one
  // after the acquisition gear is taken only arms the descent. From a large
  // start phase the proportional path alone carries the error through zero
  // once while the code is still far from lock, and a gear dropped there
  // leaves the code to walk the rest of the way at half the rate or less.
  assign sign_change = aligned && last_aligned && i_neg != last_i;
  assign gear_last   = {1'b0, gear_now} <= {1'b0, gear_track} + 5'd1;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      last_aligned  <= 1'b0;
      descent_armed <= 1'b0;
      gear_now      <= 4'd6;
    end else begin
      last_aligned <= acc_run && aligned;
      if (state != ACQUIRE || !aligned) begin
        descent_armed <= 1'b0;
        gear_now      <= gear_acquire;
      end else if (sign_change) begin
        descent_armed <= 1'b1;
        if (descent_armed && !gear_last) gear_now <= gear_now - 4'd1;
      end
    end

  // Sigma-delta on the fraction
  logic [5:0]  sd_acc;
  logic [6:0]  sd_sum;
  logic [10:0] code_sum;
  logic [9:0]  code;

  assign sd_sum   = {1'b0, sd_acc} + {1'b0, acc[5:0]};
  assign code_sum = {1'b0, acc[15:6]} + {10'd0, sd_sum[6]};

  always_comb
    case (state)
      COARSE, BAND: code = 10'd512;
      ENDBAND:      code = (band_use == 5'd0) ? 10'd1023 : 10'd0;
      default:      code = code_sum[10] ? 10'd1023 : code_sum[9:0];
    endcase

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) sd_acc <= PRESET_SIGMA;
    else if (acc_run) sd_acc <= sd_sum[5:0];
    else sd_acc <= '0;

  // Register the outputs
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      for (int k = 0; k < 63; k++) dac_therm[k] <= PRESET_DAC[9:4] > 6'(k);
      dac_lsb   <= PRESET_DAC[3:0];
      band      <= PRESET_BAND;
      coarse    <= PRESET_COARSE;
      ratio     <= PRESET_RATIO;
      bias_en   <= PRESET_RUN;
      settle    <= 1'b0;
      kick      <= !PRESET_RUN;
      pump_en   <= PRESET_RUN;
      div_en    <= PRESET_RUN;
      lock      <= PRESET_LOCK;
    end else begin
      for (int k = 0; k < 63; k++) dac_therm[k] <= code[9:4] > 6'(k);
      dac_lsb <= code[3:0];
      band    <= band_use;
      coarse  <= coarse_use;
      ratio   <= ratio_reg;
      bias_en <= state != IDLE;
      settle  <= state == SETTLE;
      kick    <= state == IDLE || state == SETTLE;
      pump_en <= acc_run;
      div_en  <= state != IDLE && state != SETTLE;
      lock    <= state == LOCK;
    end

endmodule
