// Start-up trim search of the starving code from the checker's decisions.
// The top level clocks it on CLK's falling edge: a cycle of this logic is the converter's discharge
// phase (CLK low) followed by the next track phase (CLK high).
`timescale 1ps/1ps
module freta_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       force_code,      // hold code_force, skip calibration
  input  logic [4:0] code_force,
  input  logic       dec,             // checker: the converter is compressive
  output logic [4:0] code,
  output logic       done,
  output logic       cal,             // ladder on, input switches off
  output logic [3:0] tapsel,          // one-hot: +FS, +HS, -FS, -HS
  output logic [2:0] unit_n,          // bridge pairs in use, active low
  output logic       orient,          // plate orientation of both bridges
  output logic       irst,
  output logic       cms,             // common-mode correction phase
  output logic       az,
  output logic       cmpclk
);

  // DECISION PLAN
  // Steps 8, 4, 2, 2, 1 then a last keep-or-lower decision. The repeated 2 lets a wrong early
  // decision of up to two codes be corrected later. A block of twelve conversions holds two sets
  // (M = 2), and the decisions take 1, 1, 1, 1, 2 and 4 blocks.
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

  function automatic logic [5:0] conversions_of(input logic [2:0] index);
    case (index)
      3'd4:    conversions_of = 6'd24;
      3'd5:    conversions_of = 6'd48;
      default: conversions_of = 6'd12;
    endcase
  endfunction

  typedef enum logic [2:0] {SYNC, RESET1, RESET2, CONVERT, COMPARE, FINAL} state_t;

  // RESET SYNCHRONISER
  logic [1:0] rst_pipe;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else        rst_pipe <= {rst_pipe[0], 1'b1};

  // SEQUENCER STATE
  state_t     state;
  logic [2:0] decision;
  logic [5:0] conversion;           // 0 .. 6M-1 within a decision
  logic [5:0] trial;                // one bit of headroom for the clamp
  logic       finished;
  logic       settled;              // second cycle of COMPARE

  wire last_conversion = conversion == conversions_of(decision) - 6'd1;

  function automatic logic [5:0] clamp(input logic signed [6:0] value);
    if (value < 0)       clamp = 6'd0;
    else if (value > 31) clamp = 6'd31;
    else                 clamp = value[5:0];
  endfunction

  // The comparator is strobed at the end of COMPARE and read half a cycle later, at CLK's rising
  // edge, so a decision is applied at the end of the next RESET1, or of FINAL after the last one.
  // The first decision has no RESET1, which keeps DONE at 146 cycles.
  logic dec_held;
  logic [5:0] decided;
  always_comb begin
    if (decision == 3'(LAST))
      decided = dec_held ? trial : clamp($signed({1'b0, trial}) - 7'sd1);
    else if (dec_held)
      decided = clamp($signed({1'b0, trial}) + $signed({2'b00, step_of(decision)}));
    else
      decided = clamp($signed({1'b0, trial}) - $signed({2'b00, step_of(decision)}));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= SYNC;
      decision   <= '0;
      conversion <= '0;
      trial      <= 6'd16;
      finished   <= 1'b0;
      settled    <= 1'b0;
    end else if (!finished) begin
      case (state)
        SYNC:
          if (rst_pipe[1]) state <= RESET2;
        RESET1: begin
          trial    <= decided;
          decision <= decision + 3'd1;
          state    <= RESET2;
        end
        RESET2: begin
          state      <= CONVERT;
          conversion <= '0;
        end
        CONVERT: begin
          conversion <= conversion + 6'd1;
          if (last_conversion) state <= COMPARE;
        end
        // The comparator's preamplifier recovers from the last conversion's packet, several mV on
        // the plates, with a time constant of about 0.45 ns, so COMPARE lasts two cycles.
        COMPARE: begin
          settled <= !settled;
          if (settled && decision == 3'(LAST)) state <= FINAL;
          else if (settled)                    state <= RESET1;
        end
        FINAL: begin
          trial    <= decided;
          finished <= 1'b1;
        end
        default: state <= SYNC;
      endcase
    end
  end

  // CONVERSION PLAN
  // Every conversion uses bridge pair 0, and half scale gets its weight of two from twice as many
  // conversions. Two pairs run at once were each about 0.8 % weaker than one alone, which no
  // ordering cancels. Pairs 1 and 2 stay idle, steered into VD. A triple of one full-scale and
  // two half-scale conversions shares one orientation and ends with no difference at zero signal,
  // so the plates flip only there. The triples run in ABBA order (full scale first, last, last,
  // first), and odd blocks swap the taps' signs and the orientation. The integrator leaks about
  // 3 % of the plate difference per conversion at ff_hot, and with full scale first in both
  // triples of a block's first half the offset each triple leaves grew over the block and cost
  // one to two code steps; in ABBA order those offsets cancel.
  localparam logic [3:0] PFS = 4'b0001, PHS = 4'b0010, NFS = 4'b0100, NHS = 4'b1000;

  function automatic logic [3:0] block_tap(input logic [3:0] index);
    case (index)
      4'd0, 4'd8:                 block_tap = PFS;
      4'd5, 4'd9:                 block_tap = NFS;
      4'd1, 4'd2, 4'd6, 4'd7:     block_tap = NHS;
      default:                    block_tap = PHS;
    endcase
  endfunction

  function automatic logic [3:0] tap_for(input logic [5:0] index);
    logic [3:0] tap;
    tap = block_tap(4'(index % 6'd12));
    if (index >= 6'd12 && index < 6'd24 || index >= 6'd36)
      tap = {tap[1:0], tap[3:2]};
    tap_for = tap;
  endfunction

  // +FS and -HS need the crossed plates
  function automatic logic orient_for(input logic [5:0] index);
    logic [3:0] tap;
    tap = tap_for(index);
    orient_for = tap[0] || tap[3];
  endfunction

  wire active     = !force_code && !finished;
  wire converting = active && state == CONVERT;

  assign code = force_code ? code_force : trial[4:0];
  assign done = !active;
  assign cal  = active;
  // The plates are released a cycle before the first conversion, so that the comparator's offset
  // cancellation, which ends in the middle of RESET2, stores their start difference too.
  assign cms = active && clk && (state == SYNC || state == RESET2 || state == CONVERT);

  // A conversion samples its tap in the second half of the cycle in which the tap is registered
  // (the track phase), and its output edges and REF come in the next cycle, at every corner. So
  // the bridge controls follow the tap by one cycle, and the comparator is strobed two cycles after
  // the last conversion, at the end of COMPARE.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      unit_n <= 3'b111;
      orient <= 1'b0;
      cmpclk <= 1'b0;
    end else begin
      unit_n <= {2'b11, !converting};
      if (converting) orient <= orient_for(conversion);
      cmpclk <= active && state == COMPARE && settled;
    end

  // The decision is read, and the plates reset and the offset stored, from the falling edge, after
  // the strobe has resolved. The offset storage ends two cycles after the plates are released,
  // so it holds their start difference.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      dec_held <= 1'b0;
      irst     <= 1'b1;
      az       <= 1'b1;
    end else begin
      if (state == RESET1 || state == FINAL) dec_held <= dec;
      irst <= !(active && (state == RESET2 || state == CONVERT || state == COMPARE));
      az   <= active && (state == SYNC || state == RESET1 || state == RESET2);
    end

  // The tap selection is registered from the next state, so that it is glitch-free and settled
  // when the track phase starts, half a cycle later.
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

endmodule
