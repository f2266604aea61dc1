// Start-up trim search of the starving code from the checker's decisions.
`timescale 1ps/1ps
module freta_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       force_code,      // hold code_force, skip calibration
  input  logic [4:0] code_force,
  input  logic       dec,             // checker: integrator above CM, so compressive
  output logic [4:0] code,
  output logic       done,
  output logic       cal,             // ladder on, input switches off
  output logic [3:0] tapsel,          // one-hot: +FS, +HS, -FS, -HS
  output logic       sgn,
  output logic [2:0] unit,
  output logic       flip,
  output logic       irst,
  output logic       az,
  output logic       cmpclk
);

  // DECISION PLAN
  // Steps 8, 4, 2, 2, 1 then a last keep-or-lower decision. The repeated 2 lets a wrong early
  // decision of up to two codes be corrected later. M is a multiple of three so that the
  // rotated unit cells give an exact 2:1 ratio.
  localparam int LAST = 5;

  function automatic logic [4:0] step_of(input logic [2:0] index);
    case (index)
      3'd0:    step_of = 5'd8;
      3'd1:    step_of = 5'd4;
      3'd2:    step_of = 5'd2;
      3'd3:    step_of = 5'd2;
      3'd4:    step_of = 5'd1;
      default: step_of = 5'd0;
    endcase
  endfunction

  function automatic logic [4:0] pairs_of(input logic [2:0] index);
    case (index)
      3'd4:    pairs_of = 5'd12;
      3'd5:    pairs_of = 5'd24;
      default: pairs_of = 5'd6;
    endcase
  endfunction

  // Plate reversal per pair. A constant error per conversion, reversed with a small loss at
  // every flip, sums close to zero over these patterns (pair 0 is the lowest bit).
  function automatic logic flip_of(input logic [4:0] pairs, input logic [4:0] pair);
    logic [23:0] pattern;
    case (pairs)
      5'd6:    pattern = 24'b000000000000000000011010;
      5'd12:   pattern = 24'b000000000000100101100110;
      default: pattern = 24'b001001111111010001010000;
    endcase
    flip_of = pattern[pair];
  endfunction

  typedef enum logic [2:0] {SYNC, RESET1, RESET2, CONVERT, COMPARE} state_t;

  // RESET SYNCHRONISER
  logic [1:0] rst_pipe;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else        rst_pipe <= {rst_pipe[0], 1'b1};

  // SEQUENCER STATE
  state_t     state;
  logic [2:0] decision;
  logic [5:0] conversion;           // 0 .. 4M-1 within a decision
  logic [1:0] fs_turn, hs_turn;     // unit cell rotation
  logic [5:0] trial;                // one bit of headroom for the clamp
  logic       finished;

  wire [4:0] pairs      = pairs_of(decision);
  wire [4:0] pair       = conversion[5:1];
  wire       half_scale = conversion[0];
  wire       positive   = ~pair[0];
  wire       last_conversion = conversion == {pairs, 1'b0} - 6'd1;

  function automatic logic [5:0] clamp(input logic signed [6:0] value);
    if (value < 0)       clamp = 6'd0;
    else if (value > 31) clamp = 6'd31;
    else                 clamp = value[5:0];
  endfunction

  logic [5:0] decided;
  always_comb begin
    if (decision == 3'(LAST))
      decided = dec ? trial : clamp($signed({1'b0, trial}) - 7'sd1);
    else if (dec)
      decided = clamp($signed({1'b0, trial}) + $signed({2'b00, step_of(decision)}));
    else
      decided = clamp($signed({1'b0, trial}) - $signed({2'b00, step_of(decision)}));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= SYNC;
      decision   <= '0;
      conversion <= '0;
      fs_turn    <= '0;
      hs_turn    <= '0;
      trial      <= 6'd16;
      finished   <= 1'b0;
    end else if (!finished) begin
      case (state)
        SYNC:
          if (rst_pipe[1]) state <= RESET1;
        RESET1:
          state <= RESET2;
        RESET2: begin
          state      <= CONVERT;
          conversion <= '0;
          fs_turn    <= '0;
          hs_turn    <= '0;
        end
        CONVERT: begin
          conversion <= conversion + 6'd1;
          if (half_scale) hs_turn <= hs_turn == 2'd2 ? 2'd0 : hs_turn + 2'd1;
          else            fs_turn <= fs_turn == 2'd2 ? 2'd0 : fs_turn + 2'd1;
          if (last_conversion) state <= COMPARE;
        end
        COMPARE: begin
          trial <= decided;
          if (decision == 3'(LAST)) finished <= 1'b1;
          else begin
            decision <= decision + 3'd1;
            state    <= RESET1;
          end
        end
        default: state <= SYNC;
      endcase
    end
  end

  // CONVERSION CONTROLS
  // A full-scale conversion uses one unit cell, a half-scale one two, both rotating.
  function automatic logic [2:0] units(input logic two, input logic [1:0] turn);
    case (turn)
      2'd0:    units = two ? 3'b011 : 3'b001;
      2'd1:    units = two ? 3'b110 : 3'b010;
      default: units = two ? 3'b101 : 3'b100;
    endcase
  endfunction

  // Polarity alternates by pair: +FS with -HS, then -FS with +HS. The natural integrator
  // sign is positive for +FS and -HS, and a reversed capacitor inverts it.
  function automatic logic [3:0] tap_for(input logic [5:0] index);
    if (index[0]) tap_for = index[1] ? 4'b0010 : 4'b1000;
    else          tap_for = index[1] ? 4'b0100 : 4'b0001;
  endfunction

  wire active     = !force_code && !finished;
  wire converting = active && state == CONVERT;
  wire reversed   = flip_of(pairs, pair);

  assign code   = force_code ? code_force : trial[4:0];
  assign done   = !active;
  assign cal    = active;
  assign unit   = converting ? units(half_scale, half_scale ? hs_turn : fs_turn) : 3'b000;
  assign sgn    = converting && (!positive ^ reversed);
  assign flip   = converting && reversed;
  assign irst   = !(active && (state == CONVERT || state == COMPARE));
  assign cmpclk = active && state == COMPARE;

  // The tap selection is registered from the next state, so that it is glitch-free when the
  // track phase starts; the clock generator raises TRK a non-overlap after the cycle begins.
  logic [3:0] tap_next;
  always_comb begin
    tap_next = 4'b0000;
    if (active && state == RESET2)
      tap_next = tap_for(6'd0);
    else if (active && state == CONVERT && !last_conversion)
      tap_next = tap_for(conversion + 6'd1);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) tapsel <= 4'b0000;
    else        tapsel <= tap_next;

  // Offset cancellation runs from the start of RESET1 to the middle of RESET2, half a cycle
  // before the integrator is released, so that the switch charge is reset away.
  wire  zeroing = active && (state == SYNC || state == RESET1);
  logic zeroing_held;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) zeroing_held <= 1'b0;
    else        zeroing_held <= zeroing;

  assign az = zeroing || zeroing_held;

endmodule
