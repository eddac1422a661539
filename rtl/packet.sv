// Packet receiver that writes the stimulation parameters.
`timescale 1ns/1ps

module packet (
  input  logic       clk,
  input  logic       rxd,
  input  logic       carrier,
  input  logic       pgood,
  input  logic       rxen,
  output logic [7:0] divider,
  output logic [7:0] repetition,
  output logic [7:0] duration,
  output logic       wake,
  output logic       error,
  output logic [3:0] thr,
  output logic       settle1,
  output logic       settle2
);

  localparam logic [7:0] DIVIDER_ID    = 8'h4E;  // N
  localparam logic [7:0] REPETITION_ID = 8'h52;  // R
  localparam logic [7:0] DURATION_ID   = 8'h44;  // D
  localparam logic [7:0] TIMEOUT       = 8'd200;  // clocks from a stop bit to the next start

  assign thr = 4'b1000;

  // RESET AND CLEAR SYNCHRONISERS
  // Each clear is asserted at once and released on the second clock edge, so no flop leaves its
  // reset state near a clock edge. The framing clear also follows RXEN and the carrier, because
  // CLK stops with the carrier and the byte timeout cannot count through a gap.
  logic [1:0] reset_sync, enable_sync, frame_sync;
  logic       reset_n, enable_n, frame_n;

  wire enable_clear_n = pgood & rxen;
  wire frame_clear_n  = pgood & rxen & carrier;

  always_ff @(posedge clk or negedge pgood)
    if (!pgood) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  always_ff @(posedge clk or negedge enable_clear_n)
    if (!enable_clear_n) enable_sync <= 2'b00;
    else                 enable_sync <= {enable_sync[0], 1'b1};

  always_ff @(posedge clk or negedge frame_clear_n)
    if (!frame_clear_n) frame_sync <= 2'b00;
    else                frame_sync <= {frame_sync[0], 1'b1};

  assign reset_n  = reset_sync[1];
  assign enable_n = enable_sync[1];
  assign frame_n  = frame_sync[1];

  // AMPLIFIER SETTLING
  // SETTLE1 falls 60 clocks after the release, once the detector's gate bias has charged (about
  // 50 us at ss_cold), SETTLE2 10 clocks later, and start bits are looked for 10 clocks after that.
  logic [6:0] settle_count;
  logic       listen;  // start bits are looked for

  always_ff @(posedge clk or negedge enable_n)
    if (!enable_n) begin
      settle_count <= '0;
      settle1      <= 1'b1;
      settle2      <= 1'b1;
      listen       <= 1'b0;
    end else if (!listen) begin
      settle_count <= settle_count + 7'd1;
      if (settle_count == 7'd59) settle1 <= 1'b0;
      if (settle_count == 7'd69) settle2 <= 1'b0;
      if (settle_count == 7'd79) listen <= 1'b1;
    end

  // LINE SYNCHRONISER
  // The line clears low, so a frame starts only after the idle level has been seen again.
  logic [2:0] line_sync;  // two synchronising flops, then the previous level
  wire        line = line_sync[1];
  wire        fell = line_sync[2] & ~line_sync[1];

  always_ff @(posedge clk or negedge frame_n)
    if (!frame_n) line_sync <= 3'b000;
    else          line_sync <= {line_sync[1:0], rxd};

  // BIT TIMING AND VOTE
  // The clock after the detected edge is phase 1 of bit 0, and each bit is voted at phase 7 from
  // its samples at phases 5, 6 and 7. The stop bit's vote may meet the next start edge on the
  // same clock when the programmer's bits are short, so that edge starts the next frame at once.
  logic       busy;
  logic [3:0] phase;
  logic [3:0] index;  // 0 start, 1 to 8 data, 9 stop
  logic [1:0] early;  // samples at phases 5 and 6
  logic [7:0] shift;

  wire vote        = (early[0] & early[1]) | (line & (early[0] | early[1]));
  wire decide      = busy && phase == 4'd7;
  wire false_start = decide && index == 4'd0 && vote;
  wire stop        = decide && index == 4'd9;
  wire start       = listen && fell && (!busy || false_start || stop);

  always_ff @(posedge clk or negedge frame_n)
    if (!frame_n) begin
      busy  <= 1'b0;
      phase <= '0;
      index <= '0;
      early <= '0;
      shift <= '0;
    end else begin
      if (start) begin
        busy  <= 1'b1;
        phase <= 4'd1;
        index <= 4'd0;
      end else if (false_start || stop) begin
        busy <= 1'b0;
      end else if (busy) begin
        phase <= (phase == 4'd9) ? 4'd0 : phase + 4'd1;
        if (phase == 4'd9) index <= index + 4'd1;
      end

      if (busy && phase == 4'd5) early[0] <= line;
      if (busy && phase == 4'd6) early[1] <= line;
      if (decide && index >= 4'd1 && index <= 4'd8) shift <= {vote, shift[7:1]};
    end

  // PACKET ASSEMBLY
  logic [1:0] received;  // bytes of the partial packet
  logic [7:0] identifier;
  logic [7:0] value;
  logic [7:0] waited;  // idle clocks since the last stop bit
  logic [7:0] sum;

  assign sum = identifier + value;

  wire byte_done     = stop & vote;
  wire framing_error = stop & ~vote;
  wire complete      = byte_done && received == 2'd2;
  wire known         = identifier == DIVIDER_ID || identifier == REPETITION_ID || identifier == DURATION_ID;
  wire accepted      = complete && known && shift == sum;
  wire rejected      = framing_error || (complete && !accepted);
  wire timed_out     = !busy && waited == TIMEOUT - 8'd1;

  always_ff @(posedge clk or negedge frame_n)
    if (!frame_n) begin
      received   <= '0;
      identifier <= '0;
      value      <= '0;
      waited     <= '0;
      wake       <= 1'b0;
      error      <= 1'b0;
    end else begin
      if (framing_error || complete || timed_out) received <= 2'd0;
      else if (byte_done)                         received <= received + 2'd1;

      if (byte_done && received == 2'd0) identifier <= shift;
      if (byte_done && received == 2'd1) value <= shift;

      if (byte_done || received == 2'd0) waited <= '0;
      else if (!busy)                    waited <= waited + 8'd1;

      wake  <= accepted;
      error <= rejected;
    end

  // PARAMETER REGISTERS
  // Only PGOOD resets them, so a carrier gap or RXEN low keeps the last values written.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      divider    <= 8'd2;
      repetition <= 8'd100;
      duration   <= 8'd10;
    end else if (accepted) begin
      if (identifier == DIVIDER_ID)    divider    <= value;
      if (identifier == REPETITION_ID) repetition <= value;
      if (identifier == DURATION_ID)   duration   <= value;
    end

endmodule
