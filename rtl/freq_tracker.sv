// Ring frequency tracker

`timescale 1ns/1ps

module freq_tracker (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       freeze,
  output logic [7:0] code,
  output logic       inj_en,
  output logic       hold,
  output logic [1:0] tap_sel,
  output logic       lock
);

  localparam logic [1:0] TAP_EARLY  = 2'b00;
  localparam logic [1:0] TAP_CENTRE = 2'b01;
  localparam logic [1:0] TAP_LATE   = 2'b10;

  localparam logic [7:0] CODE_START     = 8'd128;
  localparam logic [2:0] STARTUP_CYCLES = 3'd6;

  typedef enum logic [1:0] {
    STARTUP,
    SEARCH,
    TRACK
  } phase_t;

  phase_t     phase;
  logic [2:0] startup_count;
  logic [2:0] search_bit;
  logic       search_sample;
  logic       track_settle;
  logic [2:0] decision_count;
  logic       all_early;
  logic       all_slow;
  logic       early_taps_late;
  logic       late_taps_early;
  logic [1:0] keep_count;
  logic [1:0] move_count;
  logic       last_move_up;
  logic       locked_once;
  logic       hold_request;
  logic       hold_release;
  logic       hold_released;

  // Synchronise reset release
  logic [1:0] reset_sync;
  logic       reset_n;
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  // Decide the trial bit
  logic [7:0] decided_code;
  always_comb begin
    decided_code = code;
    decided_code[search_bit] = ~early;
  end

  // Judge the window
  logic window_end;
  logic want_down;
  logic want_up;
  logic want_move;
  logic slipped;
  logic in_band;
  logic saturated;
  logic consistent;
  assign window_end = phase == TRACK && !track_settle && decision_count == 3'd7;
  assign want_down  = all_early && !(all_slow && !early);
  assign want_up    = all_slow && !early && !all_early;
  assign want_move  = want_down || want_up;
  assign slipped    = locked_once && want_move && move_count == 2'd2 && last_move_up == want_up;

  // Judge the window's consistency for lock
  // Only a ring that stays between the taps counts towards lock. A move keeps lock only when all
  // eight decisions agree and the code can still move that way, because a sliding, contradictory
  // or noisy stream and a saturated code give neither.
  assign in_band    = early_taps_late && late_taps_early && early;
  assign saturated  = (want_down && code == 8'd0) || (want_up && code == 8'd255);
  assign consistent = !saturated &&
                      (in_band || (want_down && late_taps_early && early) ||
                       (want_up && early_taps_late));

  // Launch outputs and read decisions on the falling edge. The synchroniser
  // takes the first two falling edges after release, so the startup count
  // begins at 3.
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      phase          <= STARTUP;
      startup_count  <= 3'd3;
      search_bit     <= 3'd7;
      search_sample  <= 1'b0;
      track_settle   <= 1'b0;
      decision_count <= 3'd0;
      all_early       <= 1'b1;
      all_slow        <= 1'b1;
      early_taps_late <= 1'b1;
      late_taps_early <= 1'b1;
      keep_count      <= 2'd0;
      move_count      <= 2'd0;
      last_move_up    <= 1'b0;
      locked_once     <= 1'b0;
      code           <= CODE_START;
      inj_en         <= 1'b0;
      hold_request   <= 1'b1;
      hold_release   <= 1'b0;
      tap_sel        <= TAP_CENTRE;
      lock           <= 1'b0;
    end else begin
      case (phase)
        STARTUP: begin
          startup_count <= startup_count + 3'd1;
          if (startup_count == STARTUP_CYCLES) begin
            phase        <= SEARCH;
            search_bit   <= 3'd7;
            hold_release <= 1'b1;
            inj_en       <= 1'b1;
          end
        end

        SEARCH: begin
          if (!search_sample) begin
            // Gate injection off while the trial runs
            search_sample <= 1'b1;
            inj_en        <= 1'b0;
            hold_request  <= 1'b0;
            hold_release  <= 1'b0;
          end else begin
            search_sample <= 1'b0;
            hold_request  <= 1'b1;
            hold_release  <= 1'b1;
            inj_en        <= 1'b1;
            if (search_bit != 3'd0) begin
              // Start the next trial
              code <= decided_code | (8'd1 << (search_bit - 3'd1));
              search_bit <= search_bit - 3'd1;
            end else begin
              // Start tracking one code below, so the ring approaches from the slow side
              code           <= decided_code == 8'd0 ? 8'd0 : decided_code - 8'd1;
              phase          <= TRACK;
              track_settle   <= 1'b1;
              decision_count <= 3'd0;
              all_early       <= 1'b1;
              all_slow        <= 1'b1;
              early_taps_late <= 1'b1;
              late_taps_early <= 1'b1;
              keep_count      <= 2'd0;
              move_count      <= 2'd0;
            end
          end
        end

        TRACK: begin
          if (track_settle) begin
            // Skip the release cycle, whose sample is no decision
            track_settle <= 1'b0;
            hold_request <= 1'b0;
            hold_release <= 1'b0;
            tap_sel      <= TAP_EARLY;
          end else begin
            decision_count <= decision_count + 3'd1;
            tap_sel        <= decision_count[0] ? TAP_EARLY : TAP_LATE;
            if (!decision_count[0]) begin
              all_early       <= all_early && early;
              early_taps_late <= early_taps_late && !early;
            end else begin
              all_slow        <= all_slow && !early;
              late_taps_early <= late_taps_early && early;
            end

            if (window_end) begin
              all_early       <= 1'b1;
              all_slow        <= 1'b1;
              early_taps_late <= 1'b1;
              late_taps_early <= 1'b1;

              // Count windows between the taps, and drop lock on an inconsistent one
              if (in_band) begin
                if (keep_count == 2'd1) begin
                  lock        <= 1'b1;
                  locked_once <= 1'b1;
                end
                if (keep_count != 2'd2)
                  keep_count <= keep_count + 1'b1;
              end else begin
                keep_count <= 2'd0;
                if (!consistent)
                  lock <= 1'b0;
              end

              if (!want_move) begin
                move_count <= 2'd0;
              end else begin
                last_move_up <= want_up;
                if (move_count == 2'd0 || last_move_up != want_up)
                  move_count <= 2'd1;
                else if (move_count != 2'd2)
                  move_count <= move_count + 2'd1;
              end

              // Step the code unless frozen
              if (!freeze) begin
                if (want_up && code != 8'd255)
                  code <= code + 8'd1;
                else if (want_down && code != 8'd0)
                  code <= code - 8'd1;
              end

              // Rerun the search after a slipped cycle
              // A slip mixes the decisions of its first window, which drops lock at once, so
              // the moves that follow are counted from the first lock on, not only while locked.
              if (slipped) begin
                lock        <= 1'b0;
                locked_once <= 1'b0;
                if (!freeze) begin
                  phase         <= SEARCH;
                  search_bit    <= 3'd7;
                  search_sample <= 1'b0;
                  code          <= CODE_START;
                  hold_request  <= 1'b1;
                  hold_release  <= 1'b1;
                  tap_sel       <= TAP_CENTRE;
                  move_count    <= 2'd0;
                end
              end
            end
          end
        end

        default: phase <= STARTUP;
      endcase
    end
  end

  // hold is the one output released on a rising edge. inj_en is already high
  // there, so the injection pulse keeps the switch on past hold's fall and the
  // ring restarts at the pulse end, as it does in tracking.
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      hold_released <= 1'b0;
    else
      hold_released <= hold_release;
  end

  assign hold = hold_request && !hold_released;

endmodule
