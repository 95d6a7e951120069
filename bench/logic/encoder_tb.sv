// Known-answer testbench for pundel_encoder (RTL or synthesized netlist)

`timescale 1ns / 1ps

// The logic bench instantiates this with STANDALONE = 0, waits for done and
// adds up the counts itself. The reset steps below assume a half period of
// more than 2 ns.
module encoder_tb #(
    parameter bit  STANDALONE = 1'b1,
    parameter real HALF_PERIOD = 5.0
);

  logic        CAPCLK = 1'b0;
  logic        RST_N = 1'b1;
  logic [30:0] T = '0;
  logic [4:0]  D;

  pundel_encoder dut (
      .CAPCLK(CAPCLK),
      .RST_N (RST_N),
      .T     (T),
      .D     (D)
  );

  always #(HALF_PERIOD) CAPCLK = ~CAPCLK;

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  bit done = 1'b0;

  // codes applied so far, one a conversion; D shows the one two entries back
  int    history[$];
  string labels[$];

  function automatic logic [30:0] thermometer(input int code);
    logic [31:0] ones;
    ones = (32'd1 << code) - 32'd1;
    return ones[30:0];
  endfunction

  task automatic check(input int expected, input string what);
    checks++;
    if ($isunknown(D)) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t: D = %b, expected %0d (%s)", $time, D, expected, what);
    end else if (D != 5'(expected)) begin
      failures++;
      $display("FAIL at %0t: D = %0d, expected %0d (%s)", $time, D, expected, what);
    end
  endtask

  // One conversion at a falling edge: check the code from two conversions
  // back, then present the latch bits for the next rising edge.
  task automatic step(input logic [30:0] bits, input int expected, input string what);
    if (history.size() >= 2) check(history[history.size() - 2], labels[labels.size() - 2]);
    T = bits;
    history.push_back(expected);
    labels.push_back(what);
  endtask

  task automatic convert(input logic [30:0] bits, input int expected, input string what);
    @(negedge CAPCLK);
    step(bits, expected, what);
  endtask

  task automatic flush();
    repeat (2) convert('0, 0, "flush");
  endtask

  // D clears without a clock, and stays 0 while RST_N is low.
  task automatic assert_reset(input int cycles);
    RST_N = 1'b0;
    #1 check(0, "asynchronous reset");
    history = {0, 0};
    labels = {"in reset", "in reset"};
    repeat (cycles) convert(thermometer(20), 0, "in reset");
  endtask

  // The synchronizer swallows the captures at the next two rising edges, so
  // full-scale bits presented then must not reach D.
  task automatic release_reset();
    @(negedge CAPCLK);
    RST_N = 1'b1;
    step(thermometer(31), 0, "reset release");
    convert(thermometer(31), 0, "reset release");
  endtask

  logic [30:0] bits;
  int code;
  int seed = 20240613;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-up reset
    #2 assert_reset(3);
    release_reset();

    // clean codes, up and down
    for (int k = 0; k <= 31; k++) convert(thermometer(k), k, "clean");
    for (int k = 31; k >= 0; k--) convert(thermometer(k), k, "clean");

    // clean codes in a fixed pseudo-random order
    for (int n = 0; n < 200; n++) begin
      code = int'($unsigned($random(seed)) % 32);
      convert(thermometer(code), code, "clean random");
    end

    // single bubbles: a lone 0 among the ones or a lone 1 above them
    // A flip two bits from the transition reads as either of two codes (T[3:0]
    // = 1011 is code 2 with a lone 1 or code 4 with a lone 0), and the
    // majority gives the code between them.
    for (int k = 0; k <= 31; k++) begin
      for (int position = 0; position < 31; position++) begin
        if (position != k - 1 && position != k) begin
          bits = thermometer(k);
          bits[position] = ~bits[position];
          code = (position == k + 1) ? k + 1 : (position == k - 2) ? k - 1 : k;
          convert(bits, code, $sformatf("bubble at T[%0d] on code %0d", position, k));
        end
      end
    end
    flush();

    // reset between clock edges in the middle of a run, then codes again
    convert(thermometer(9), 9, "before reset");
    convert(thermometer(22), 22, "before reset");
    @(posedge CAPCLK);
    #2 assert_reset(3);
    release_reset();
    for (int k = 3; k <= 31; k += 7) convert(thermometer(k), k, "after reset");
    flush();

    done = 1'b1;
    if (STANDALONE) begin
      $display("checks = %0d", checks);
      $display("failures = %0d", failures);
      $display("unknown_outputs = %0d", unknown_outputs);
      $finish;
    end
  end

endmodule
