// dll_ctrl.sv  Band search and lock sequencer
// =============================================================================
`timescale 1ps / 1ps

module dll_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       late,
    input  logic       srch,
    input  logic       ref_lost,
    input  logic       cfg_mode,
    input  logic       cfg_out_en,
    input  logic       cfg_code_ovr,
    input  logic [3:0] cfg_code,
    input  logic       cfg_trim_ovr,
    input  logic [2:0] cfg_trim,
    input  logic       cfg_restart,
    output logic [3:0] code,
    output logic [2:0] trim,
    output logic       preset,
    output logic       run,
    output logic       pat,
    output logic       rq,
    output logic       m4,
    output logic       en,
    output logic [2:0] state,
    output logic       locked,
    output logic       search_failed,
    output logic       busy,
    output logic [7:0] lol_count
);

  //---- constants ------------------------------------------------------------
  localparam logic [3:0] START_CODE   = 4'd8;
  localparam logic [5:0] FINE_CYCLES  = 6'd63;   // time-out on the 64th cycle
  localparam logic [3:0] LOCK_SAMPLES = 4'd15;   // locked on the 16th sample in window
  localparam logic [4:0] LOSS_COUNT   = 5'd31;   // unlocked when the count reaches 32
  localparam int         DROP_BIT     = 3;       // failed on the 8th ref_lost rise

  // Pump trim by band, three bits a band, code 15 first
  localparam logic [47:0] TRIM_TABLE = {
      3'd1, 3'd1, 3'd1, 3'd1, 3'd1, 3'd2, 3'd2, 3'd1,
      3'd1, 3'd1, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2
  };

  typedef enum logic [2:0] {
    RESET  = 3'd0,
    SEARCH = 3'd1,
    CHECK  = 3'd2,
    TRIM   = 3'd3,
    FINE   = 3'd4,
    LOCKED = 3'd5,
    FAILED = 3'd6
  } state_t;

  //---- reset synchronisers --------------------------------------------------
  // ref_lost resets the sequence but not the status counters. The logic clock
  // stops with the reference, so the flag must act without a clock edge. The
  // sequence is released two cycles after the system reset, once the register
  // synchronisers hold data. Once repeated drop-outs have failed the search,
  // ref_lost no longer resets the sequence, so that FAILED holds through them.
  logic [1:0] system_sync, sequence_sync;
  logic       hold_n, system_rst_n, sequence_rst_n;
  logic       dropped;

  assign hold_n = rst_n & ~(ref_lost & ~dropped);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) system_sync <= 2'b00;
    else        system_sync <= {system_sync[0], 1'b1};

  always_ff @(posedge clk or negedge hold_n)
    if (!hold_n) sequence_sync <= 2'b00;
    else         sequence_sync <= {sequence_sync[0], system_rst_n};

  assign system_rst_n   = system_sync[1];
  assign sequence_rst_n = sequence_sync[1];

  //---- input synchronisers --------------------------------------------------
  localparam int          SYNC_BITS  = 15;
  localparam logic [14:0] SYNC_RESET = 15'h4000;   // mode resets to x4

  logic [SYNC_BITS-1:0] sync_meta, sync_out;
  logic       early_s, late_s, srch_s, mode_s, out_en_s, code_ovr_s, trim_ovr_s, restart_s;
  logic [3:0] code_value_s;
  logic [2:0] trim_value_s;
  logic       restart_seen, restart;

  always_ff @(posedge clk or negedge system_rst_n)
    if (!system_rst_n) begin
      sync_meta <= SYNC_RESET;
      sync_out  <= SYNC_RESET;
    end else begin
      sync_meta <= {cfg_mode, cfg_out_en, cfg_code_ovr, cfg_code, cfg_trim_ovr, cfg_trim,
                    cfg_restart, early, late, srch};
      sync_out  <= sync_meta;
    end

  assign {mode_s, out_en_s, code_ovr_s, code_value_s, trim_ovr_s, trim_value_s,
          restart_s, early_s, late_s, srch_s} = sync_out;

  always_ff @(posedge clk or negedge system_rst_n)
    if (!system_rst_n) restart_seen <= 1'b0;
    else               restart_seen <= restart_s;

  assign restart = restart_s & ~restart_seen;

  //---- sequencer next state -------------------------------------------------
  state_t     state_q, state_d;
  logic [5:0] step, step_d;
  logic [1:0] bit_index, bit_index_d;
  logic [3:0] slow_code, slow_code_d;
  logic [3:0] code_d, start_code, decided_code;
  logic [2:0] trim_d, start_trim, band_trim;
  logic [3:0] hits, hits_d;
  logic [4:0] leak, leak_d;
  logic       pat_d, below_slow, below_slow_d, fine_failed, fine_failed_d;
  logic       in_window, lose_lock;

  assign in_window    = ~early_s & ~late_s;
  assign start_code   = code_ovr_s ? code_value_s : START_CODE;
  assign decided_code = srch_s ? slow_code : code;
  assign start_trim   = trim_ovr_s ? trim_value_s : TRIM_TABLE[3*start_code +: 3];
  assign band_trim    = trim_ovr_s ? trim_value_s : TRIM_TABLE[3*code +: 3];

  always_comb begin
    state_d       = state_q;
    step_d        = step + 6'd1;
    bit_index_d   = bit_index;
    slow_code_d   = slow_code;
    code_d        = code;
    trim_d        = trim;
    pat_d         = 1'b0;
    hits_d        = 4'd0;
    leak_d        = 5'd0;
    below_slow_d  = below_slow;
    fine_failed_d = fine_failed;
    lose_lock     = 1'b0;

    case (state_q)
      RESET: begin
        code_d = start_code;
        trim_d = start_trim;
        if (!code_ovr_s) begin
          state_d     = SEARCH;
          bit_index_d = 2'd3;
          slow_code_d = 4'd0;
        end else if (step == 6'd3) begin
          state_d = TRIM;
        end
      end

      // Each trial: code held from step 0, pattern high in step 3, srch
      // through the synchroniser in step 5, next code from step 0. The
      // search keeps the largest slow code, and the band is the one above.
      SEARCH: begin
        pat_d = (step == 6'd2);
        if (step == 6'd5) begin
          step_d      = 6'd0;
          slow_code_d = decided_code;
          if (bit_index != 2'd0) begin
            bit_index_d = bit_index - 2'd1;
            code_d      = decided_code | (4'd1 << (bit_index - 2'd1));
          end else if (decided_code >= 4'd14) begin
            state_d = FAILED;   // band 15 (guard) or none
          end else begin
            state_d = CHECK;
            code_d  = decided_code;
          end
        end
      end

      // Two trials overlapped: the code below the band, then the band, which
      // is left applied for the fine loop. Only a slow code 0 is taken from
      // them, because the search never tries code 0. Repeats of codes that the
      // search decided are ignored. At a band edge they can read the other way
      // and would fail a reference that both bands serve.
      CHECK: begin
        pat_d = (step == 6'd2) || (step == 6'd6);
        if (step == 6'd3) code_d = slow_code + 4'd1;
        if (step == 6'd5) below_slow_d = ~srch_s;
        if (step == 6'd9) begin
          if (below_slow || slow_code != 4'd0) state_d = TRIM;
          else                                  state_d = FAILED;   // faster than every band
        end
      end

      TRIM: begin
        trim_d  = band_trim;
        state_d = FINE;
      end

      FINE: begin
        hits_d = in_window ? hits + 4'd1 : 4'd0;
        if (in_window && hits == LOCK_SAMPLES) begin
          state_d       = LOCKED;
          fine_failed_d = 1'b0;
        end else if (step == FINE_CYCLES) begin
          if (fine_failed) state_d = FAILED;
          else             state_d = RESET;
          fine_failed_d = 1'b1;
        end
      end

      LOCKED: begin
        if (!in_window)        leak_d = leak + 5'd1;
        else if (leak != 5'd0) leak_d = leak - 5'd1;
        if (!in_window && leak == LOSS_COUNT) begin
          state_d   = RESET;
          lose_lock = 1'b1;
        end
      end

      FAILED: ;

      default: state_d = RESET;
    endcase

    if (dropped) state_d = FAILED;
    if (restart) begin
      state_d       = RESET;
      fine_failed_d = 1'b0;
    end
    if (state_d != state_q || restart) step_d = 6'd0;
  end

  //---- sequencer registers --------------------------------------------------
  always_ff @(posedge clk or negedge sequence_rst_n)
    if (!sequence_rst_n) begin
      state_q       <= RESET;
      step          <= 6'd0;
      bit_index     <= 2'd3;
      slow_code     <= 4'd0;
      below_slow    <= 1'b0;
      fine_failed   <= 1'b0;
      hits          <= 4'd0;
      leak          <= 5'd0;
      code          <= START_CODE;
      trim          <= TRIM_TABLE[3*START_CODE +: 3];
      pat           <= 1'b0;
      preset        <= 1'b1;
      rq            <= 1'b1;
      run           <= 1'b1;
      en            <= 1'b0;
      locked        <= 1'b0;
      search_failed <= 1'b0;
      busy          <= 1'b0;
    end else begin
      state_q       <= state_d;
      step          <= step_d;
      bit_index     <= bit_index_d;
      slow_code     <= slow_code_d;
      below_slow    <= below_slow_d;
      fine_failed   <= fine_failed_d;
      hits          <= hits_d;
      leak          <= leak_d;
      code          <= code_d;
      trim          <= trim_d;
      pat           <= pat_d;
      preset        <= !(state_d == FINE || state_d == LOCKED);
      rq            <= !(state_d == FINE || state_d == LOCKED);
      run           <= !(state_d == SEARCH || state_d == CHECK);
      en            <= state_d == LOCKED && out_en_s;
      locked        <= state_d == LOCKED;
      search_failed <= state_d == FAILED;
      busy          <= state_d == SEARCH || state_d == CHECK || state_d == TRIM || state_d == FINE;
    end

  //---- reference drop-outs --------------------------------------------------
  // A reference below every band can have a period longer than the monitor's
  // time-out. ref_lost then rises before each of its edges and the search never
  // runs. The rises are counted on ref_lost itself because its pulses are
  // shorter than a logic cycle. Lock, cfg_restart and rst_n clear the count,
  // and the sequence reset does not.
  logic [DROP_BIT:0] drop_count;
  logic [1:0]        drop_sync;
  logic              drop_clear, drop_clear_n;

  // The clear is released on a logic clock edge, just after a reference edge.
  // ref_lost rises a time-out after the last reference edge, so the two never
  // meet at the counter.
  always_ff @(posedge clk or negedge system_rst_n)
    if (!system_rst_n) drop_clear <= 1'b0;
    else               drop_clear <= restart || state_d == LOCKED;

  assign drop_clear_n = rst_n & ~drop_clear;

  always_ff @(posedge ref_lost or negedge drop_clear_n)
    if (!drop_clear_n)              drop_count <= '0;
    else if (!drop_count[DROP_BIT]) drop_count <= drop_count + 1'b1;

  always_ff @(posedge clk or negedge drop_clear_n)
    if (!drop_clear_n) drop_sync <= 2'b00;
    else               drop_sync <= {drop_sync[0], drop_count[DROP_BIT]};

  assign dropped = drop_sync[1];

  //---- status ---------------------------------------------------------------
  always_ff @(posedge clk or negedge system_rst_n)
    if (!system_rst_n)                        lol_count <= 8'd0;
    else if (lose_lock && lol_count != 8'hff) lol_count <= lol_count + 8'd1;

  assign state = state_q;
  assign m4    = mode_s;

endmodule
