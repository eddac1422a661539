// Self-checking testbench of the packet receiver.
`timescale 1ns/1ps

module packet_tb;

  localparam int BIT   = 10000;  // ns at 100 kb/s
  localparam int LONG  = 10300;
  localparam int SHORT = 9700;

  localparam logic [7:0] N = 8'h4E;
  localparam logic [7:0] R = 8'h52;
  localparam logic [7:0] D = 8'h44;

  logic       clk = 1'b0;
  logic       rxd = 1'b1;
  logic       carrier = 1'b1;
  logic       pgood = 1'b0;
  logic       rxen = 1'b1;
  logic [7:0] divider, repetition, duration;
  logic       wake, error;
  logic [3:0] thr;
  logic       settle1, settle2;

  packet dut (.*);

  wire [31:0] outputs = {divider, repetition, duration, wake, error, thr, settle1, settle2};

  // CLOCK
  logic running = 1'b1;

  always begin
    #500;
    clk = running ? ~clk : 1'b0;
  end

  // MONITORS
  int          failures = 0;
  int          wake_clocks = 0, error_clocks = 0;
  int          wake_pulses = 0, error_pulses = 0;
  logic [31:0] unknown = '0;
  logic        released = 1'b0;  // the first reset has been released
  logic        wrote_78 = 1'b0;

  always @(posedge clk) begin
    wake_clocks += (wake === 1'b1);
    error_clocks += (error === 1'b1);
    if (released) unknown |= unknown_bits(outputs);
  end

  always @(posedge wake) wake_pulses++;
  always @(posedge error) error_pulses++;
  always @(divider) if (divider === 8'd78) wrote_78 = 1'b1;

  function automatic logic [31:0] unknown_bits(input logic [31:0] value);
    for (int position = 0; position < 32; position++) unknown_bits[position] = $isunknown(value[position]);
  endfunction

  // CASE BOOKKEEPING
  string name;
  int    wake_base, error_base, wake_clock_base, error_clock_base;
  int    seed = 1;

  task automatic open_case(input string case_name);
    name = case_name;
    wake_base = wake_pulses;
    error_base = error_pulses;
    wake_clock_base = wake_clocks;
    error_clock_base = error_clocks;
  endtask

  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s: %s at %0d ns", name, message, $time);
    end
  endtask

  task automatic expect_pulses(input int wakes, input int errors);
    check(wake_pulses - wake_base == wakes, $sformatf("%0d WAKE pulses, expected %0d", wake_pulses - wake_base, wakes));
    check(error_pulses - error_base == errors, $sformatf("%0d ERROR pulses, expected %0d", error_pulses - error_base, errors));
    check(wake_clocks - wake_clock_base == wake_pulses - wake_base, "WAKE high for more than one clock");
    check(error_clocks - error_clock_base == error_pulses - error_base, "ERROR high for more than one clock");
  endtask

  task automatic expect_registers(input logic [7:0] want_divider, want_repetition, want_duration);
    check(divider === want_divider, $sformatf("divider %0d, expected %0d", divider, want_divider));
    check(repetition === want_repetition, $sformatf("repetition %0d, expected %0d", repetition, want_repetition));
    check(duration === want_duration, $sformatf("duration %0d, expected %0d", duration, want_duration));
  endtask

  task automatic expect_closed();
    check(settle1 === 1'b1 && settle2 === 1'b1, $sformatf("SETTLE1 %b and SETTLE2 %b, expected both high", settle1, settle2));
  endtask

  // PROGRAMMER
  // Every wait is a multiple of 25 ns plus the phase's 7 ns, so no line edge meets a clock edge.
  task automatic align();
    @(posedge clk);
    #(7 + 25 * ($unsigned($random(seed)) % 40));
  endtask

  task automatic send_byte(input logic [7:0] data, input int bit_time = BIT, input logic stop_level = 1'b1);
    rxd = 1'b0;
    #(bit_time);
    for (int position = 0; position < 8; position++) begin
      rxd = data[position];
      #(bit_time);
    end
    rxd = stop_level;
    #(bit_time);
    rxd = 1'b1;
  endtask

  // Each data bit holds its value only from 4.5 to 8 us into the bit, and is inverted elsewhere
  // and for 900 ns from glitch_time, so one sample is wrong and the other two must outvote it.
  task automatic send_narrow_byte(input logic [7:0] data, input int glitch_time);
    rxd = 1'b0;
    #(BIT);
    for (int position = 0; position < 8; position++) begin
      rxd = ~data[position];
      #4500;
      rxd = data[position];
      #(glitch_time - 4500);
      rxd = ~data[position];
      #900;
      rxd = data[position];
      #(8000 - glitch_time - 900);
      rxd = ~data[position];
      #2000;
    end
    rxd = 1'b1;
    #(BIT);
  endtask

  task automatic send_packet(input logic [7:0] identifier, input logic [7:0] value, input int bit_time = BIT);
    send_byte(identifier, bit_time);
    send_byte(value, bit_time);
    send_byte(identifier + value, bit_time);
  endtask

  // RESET AND ENABLE RELEASE
  // The settle outputs must fall 60 and 70 clocks after the two-flop synchroniser releases,
  // counted here from the first clock edge after PGOOD or RXEN rises.
  task automatic expect_release();
    int edges = 0, settle1_edge = 0, settle2_edge = 0;
    while (settle2 !== 1'b0 && edges < 100) begin
      @(posedge clk);
      #1;
      edges++;
      if (settle1 !== 1'b1 && settle1_edge == 0) settle1_edge = edges;
      if (settle2 !== 1'b1 && settle2_edge == 0) settle2_edge = edges;
    end
    check(settle1 === 1'b0 && settle2 === 1'b0, "SETTLE1 or SETTLE2 not low after release");
    check(settle1_edge == 62, $sformatf("SETTLE1 fell on clock %0d after release, expected 62", settle1_edge));
    check(settle2_edge == 72, $sformatf("SETTLE2 fell on clock %0d after release, expected 72", settle2_edge));
  endtask

  // The line falls the given number of clocks after SETTLE2 and stays low for 12 bits; a frame is
  // seen, and ends in ERROR, only if framing was already open.
  task automatic line_low_after_settle(input int clocks, input int errors);
    repeat (clocks) @(posedge clk);
    #207;
    rxd = 1'b0;
    #120000;
    rxd = 1'b1;
    #150000;
    expect_pulses(0, errors);
  endtask

  task automatic release_pgood();
    @(negedge clk);
    pgood = 1'b1;
  endtask

  task automatic release_rxen();
    @(negedge clk);
    rxen = 1'b1;
  endtask

  // CASES
  logic [7:0] values [8] = '{8'h00, 8'hFF, 8'h7F, 8'h80, 8'h55, 8'hAA, 8'h0F, 8'hF0};
  logic [7:0] kept;  // repetition between the packets of the phase sweep
  int         glitch;

  initial begin
    void'($value$plusargs("seed=%d", seed));

    // Reset with every input driven, and a line that falls while SETTLE1 is still high.
    open_case("reset");
    #5000;
    expect_closed();
    check(wake === 1'b0 && error === 1'b0, "WAKE or ERROR not low in reset");
    release_pgood();
    fork
      expect_release();
      begin
        repeat (3) @(posedge clk);
        released = 1'b1;
        repeat (7) @(posedge clk);
        #207;
        rxd = 1'b0;
      end
    join
    expect_registers(8'd2, 8'd100, 8'd10);
    check(thr === 4'b1000, $sformatf("THR %b, expected 1000", thr));
    #120000;
    rxd = 1'b1;
    #150000;
    expect_pulses(0, 0);

    // One packet for each register
    open_case("divider");
    align();
    send_packet(N, 8'd156);
    #20000;
    expect_registers(8'd156, 8'd100, 8'd10);
    expect_pulses(1, 0);

    open_case("repetition");
    align();
    send_packet(R, 8'd37);
    #20000;
    expect_registers(8'd156, 8'd37, 8'd10);
    expect_pulses(1, 0);

    open_case("duration");
    align();
    send_packet(D, 8'd203);
    #20000;
    expect_registers(8'd156, 8'd37, 8'd203);
    expect_pulses(1, 0);

    // Rejected packets, each followed by a good one
    open_case("bad_checksum");
    align();
    send_byte(N);
    send_byte(8'h11);
    send_byte(8'h00);
    #20000;
    expect_registers(8'd156, 8'd37, 8'd203);
    expect_pulses(0, 1);
    align();
    send_packet(N, 8'h11);
    #20000;
    expect_registers(8'h11, 8'd37, 8'd203);
    expect_pulses(1, 1);

    open_case("bad_stop");
    align();
    send_byte(R);
    send_byte(8'h23, BIT, 1'b0);
    #5000;
    expect_pulses(0, 1);
    #25000;
    send_packet(D, 8'h44);
    #20000;
    expect_registers(8'h11, 8'd37, 8'h44);
    expect_pulses(1, 1);

    open_case("unknown_identifier");
    align();
    send_byte(8'h58);
    send_byte(8'h10);
    #5000;
    expect_pulses(0, 0);
    send_byte(8'h68);
    #20000;
    expect_registers(8'h11, 8'd37, 8'h44);
    expect_pulses(0, 1);

    // Samples in the middle of each bit, one of them hit by a glitch
    for (int step = 0; step < 9; step++) begin
      open_case($sformatf("narrow_bits_%0d", step));
      @(posedge clk);
      #(107 + 350 * (step / 3));
      glitch = 4600 + 1000 * (step % 3);
      send_narrow_byte(N, glitch);
      send_narrow_byte(values[step % 8], glitch);
      send_narrow_byte(N + values[step % 8], glitch);
      #20000;
      expect_registers(values[step % 8], 8'd37, 8'h44);
      expect_pulses(1, 0);
    end

    // Byte timeout: a gap of 180 us is bridged, one of 220 us drops the partial packet
    open_case("slow_bytes");
    align();
    send_byte(R);
    #180000;
    send_byte(8'h31);
    #180000;
    send_byte(R + 8'h31);
    #20000;
    expect_registers(8'h00, 8'h31, 8'h44);
    expect_pulses(1, 0);

    open_case("lost_byte");
    align();
    send_byte(N);
    #220000;
    send_packet(D, 8'h20);
    #20000;
    expect_registers(8'h00, 8'h31, 8'h20);
    expect_pulses(1, 0);

    // A carrier gap after the identifier must not leave it to be read as the next value
    open_case("carrier_gap");
    align();
    send_byte(N);
    #20000;
    running = 1'b0;
    #5000;
    carrier = 1'b0;
    #1000000;
    running = 1'b1;
    #3000;
    carrier = 1'b1;
    #20000;
    send_byte(N);
    send_byte(8'h9C);
    send_byte(8'hEA);
    #20000;
    expect_registers(8'd156, 8'h31, 8'h20);
    check(!wrote_78, "DIVIDER was written with 78");
    expect_pulses(1, 0);

    // Bit times 3 % long and short, two packets back to back, at eight clock phases
    kept = 8'h31;
    for (int step = 0; step < 8; step++) begin
      open_case($sformatf("long_bits_phase_%0d", step));
      @(posedge clk);
      #(7 + 125 * step);
      send_packet(N, values[step], LONG);
      send_packet(D, ~values[step], LONG);
      #20000;
      expect_registers(values[step], kept, ~values[step]);
      expect_pulses(2, 0);

      open_case($sformatf("short_bits_phase_%0d", step));
      @(posedge clk);
      #(7 + 125 * step);
      send_packet(R, values[7 - step], SHORT);
      send_packet(N, values[step] ^ 8'h3C, SHORT);
      #20000;
      kept = values[7 - step];
      expect_registers(values[step] ^ 8'h3C, kept, ~values[step]);
      expect_pulses(2, 0);
    end

    // PGOOD low in the value byte, then a line that falls five clocks after SETTLE2
    open_case("pgood_drop");
    align();
    fork
      send_packet(R, 8'h99);
      begin
        #150000;
        pgood = 1'b0;
        #1000;
        expect_closed();
        expect_registers(8'd2, 8'd100, 8'd10);
      end
    join
    #20000;
    expect_closed();
    expect_registers(8'd2, 8'd100, 8'd10);
    release_pgood();
    expect_release();
    expect_pulses(0, 0);

    open_case("settle_window");
    line_low_after_settle(5, 0);
    align();
    send_packet(R, 8'h5A);
    #20000;
    expect_registers(8'd2, 8'h5A, 8'd10);
    expect_pulses(1, 0);

    // RXEN low in the value byte, then a line that falls fifteen clocks after SETTLE2
    open_case("rxen_drop");
    align();
    fork
      send_packet(D, 8'h77);
      begin
        #150000;
        rxen = 1'b0;
        #1000;
        expect_closed();
      end
    join
    #20000;
    expect_closed();
    expect_registers(8'd2, 8'h5A, 8'd10);
    release_rxen();
    expect_release();
    expect_registers(8'd2, 8'h5A, 8'd10);
    expect_pulses(0, 0);

    open_case("framing_open");
    line_low_after_settle(15, 1);
    align();
    send_packet(D, 8'h77);
    #20000;
    expect_registers(8'd2, 8'h5A, 8'h77);
    expect_pulses(1, 1);

    // RXEN low for 10 us after the identifier, then a packet before the byte timeout
    open_case("rxen_gap");
    align();
    send_byte(N);
    #5000;
    rxen = 1'b0;
    #10000;
    expect_closed();
    release_rxen();
    expect_release();
    repeat (12) @(posedge clk);
    #207;
    send_byte(N);
    send_byte(8'h9C);
    send_byte(8'hEA);
    #20000;
    expect_registers(8'd156, 8'h5A, 8'h77);
    check(!wrote_78, "DIVIDER was written with 78");
    expect_pulses(1, 0);

    // RESULTS
    @(posedge clk);
    #1;
    unknown |= unknown_bits(outputs);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

  // A hung case ends the run without the figures, which the bench reports as an unfinished run.
  initial begin
    #200ms;
    $display("FAIL %s: testbench still running at %0d ns", name, $time);
    $finish(0);
  end

endmodule
