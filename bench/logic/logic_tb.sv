// Logic bench of the encoder: known answers, the model's conversions and reset

`timescale 1ns / 1ps

module logic_tb;

  localparam real PI = 3.141592653589793;
  localparam real LSB_50MV = 3.125e-3;
  localparam real LSB_200MV = 12.5e-3;

  // A conversion must reach CAPCLK within this many CLK periods, and the whole
  // run within this many.
  localparam int CAPTURE_PERIODS = 8;
  localparam int RUN_PERIODS = 5000;

  logic        CLK = 1'b0;
  logic        RNG = 1'b1;
  logic        RST_N = 1'b1;
  real         VIN = 0.0;
  logic [4:0]  D;
  logic        DCLK;
  logic        CAPCLK;
  logic [30:0] T;

  pundel_model converter (
      .CLK   (CLK),
      .RNG   (RNG),
      .RST_N (RST_N),
      .VIN   (VIN),
      .D     (D),
      .DCLK  (DCLK),
      .CAPCLK(CAPCLK),
      .T     (T)
  );

  // Every thermometer code and single bubble, on an encoder of its own. Its
  // clock runs at twice the rate, so that it ends before the model's part.
  encoder_tb #(.STANDALONE(1'b0), .HALF_PERIOD(2.5)) known_answers ();

  always #5 CLK = ~CLK;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  // Majority of each latch with its neighbours, with a fired latch below
  // latch 1 and an idle one above latch 31, then the count of ones.
  function automatic int expected_code(input logic [30:0] bits);
    int ones = 0;
    int votes;
    for (int latch = 1; latch <= 31; latch++) begin
      votes = int'(bits[latch - 1]);
      votes += (latch == 1) ? 1 : int'(bits[latch - 2]);
      votes += (latch == 31) ? 0 : int'(bits[latch]);
      if (votes >= 2) ones++;
    end
    return ones;
  endfunction

  // stimulus segments
  localparam int SEGMENTS = 8;
  string segment_names[SEGMENTS] = '{"reset", "ramp up, +-50 mV", "ramp down, +-50 mV",
                                     "ramp up, +-200 mV", "ramp down, +-200 mV",
                                     "sine, +-200 mV", "sine with overrange, +-50 mV", "end"};
  int segment = 0;
  int lowest[SEGMENTS];
  int highest[SEGMENTS];

  // reference of the encoder's registers
  // The synchronizer holds the input register in reset for two CAPCLK edges
  // after RST_N rises, so the third edge is the first to capture T.
  int          released_edges = 0;
  logic [30:0] captured = '0;
  int          expected = 0;
  int          code;

  always @(negedge RST_N) begin
    released_edges = 0;
    captured = '0;
    expected = 0;
  end

  always @(posedge CAPCLK) begin
    if (RST_N === 1'b1) begin
      if (released_edges == 2) begin
        expected = expected_code(captured);
        captured = T;
        if ($isunknown(T)) begin
          failures++;
          $display("FAIL at %0t: T = %b is unknown at its capture (%s)", $time, T, segment_names[segment]);
        end else begin
          code = expected_code(T);
          if (code < lowest[segment]) lowest[segment] = code;
          if (code > highest[segment]) highest[segment] = code;
        end
      end else begin
        expected = 0;
        captured = '0;
        released_edges++;
      end
    end
  end

  // output checks
  bit watching = 1'b0;

  task automatic check_output(input int value, input string what);
    checks++;
    if ($isunknown(D)) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t: D = %b, expected %0d (%s)", $time, D, value, what);
    end else if (D != 5'(value)) begin
      failures++;
      $display("FAIL at %0t: D = %0d, expected %0d (%s)", $time, D, value, what);
    end
  endtask

  // The receiver reads D on the rising DCLK edge, half a period after CAPCLK.
  always @(posedge DCLK) begin
    if (watching) check_output(expected, segment_names[segment]);
  end

  always @(D) begin
    if (watching && $isunknown(D)) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t: D changed to %b (%s)", $time, D, segment_names[segment]);
    end
  end

  // watchdog
  int periods = 0;
  int periods_since_capture = 0;

  always @(posedge CLK) begin
    periods++;
    periods_since_capture++;
    if (periods_since_capture > CAPTURE_PERIODS)
      $fatal(1, "no rising CAPCLK edge in %0d CLK periods at %0t", CAPTURE_PERIODS, $time);
    if (periods > RUN_PERIODS)
      $fatal(1, "the bench ran past %0d CLK periods", RUN_PERIODS);
  end

  always @(posedge CAPCLK) periods_since_capture = 0;

  // stimulus
  // VIN moves every 0.5 ns, so the model sees a continuous input.
  task automatic ramp(input real start, input real stop, input int length);
    int steps = 20 * length;
    for (int n = 0; n <= steps; n++) begin
      VIN = start + (stop - start) * n / steps;
      #0.5;
    end
  endtask

  task automatic sine(input real amplitude, input int cycles, input int length);
    int steps = 20 * length;
    for (int n = 0; n < steps; n++) begin
      VIN = amplitude * $sin(2.0 * PI * cycles * n / steps);
      #0.5;
    end
  endtask

  // RST_N falls 2.7 ns after a rising CAPCLK edge, D must clear at once, and
  // RST_N rises again 3 ns after a later one, clear of both CAPCLK edges.
  task automatic pulse_reset(input int conversions);
    @(posedge CAPCLK);
    #2.7 RST_N = 1'b0;
    #0.5 check_output(0, "asynchronous reset");
    repeat (conversions) @(posedge CAPCLK);
    #3 RST_N = 1'b1;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    for (int n = 0; n < SEGMENTS; n++) begin
      lowest[n] = 32;
      highest[n] = -1;
    end

    // power-up reset before the first CAPCLK edge
    #1 RST_N = 1'b0;
    #0.5 check_output(0, "power-up reset");
    watching = 1'b1;
    repeat (3) @(posedge CAPCLK);
    #3 RST_N = 1'b1;
    repeat (4) @(posedge CLK);

    // ramps over both ranges into overrange, 0.25 LSB a period up, 0.5 down
    segment = 1;
    ramp(-22.4 * LSB_50MV, 22.4 * LSB_50MV, 180);
    segment = 2;
    ramp(22.4 * LSB_50MV, -22.4 * LSB_50MV, 90);
    RNG = 1'b0;
    segment = 3;
    ramp(-22.4 * LSB_200MV, 22.4 * LSB_200MV, 180);
    segment = 4;
    ramp(22.4 * LSB_200MV, -22.4 * LSB_200MV, 90);

    // sines, 7 cycles in 128 periods, with a reset in the first
    segment = 5;
    fork
      sine(15.2 * LSB_200MV, 7, 128);
      begin
        #400 pulse_reset(3);
      end
    join
    RNG = 1'b1;
    segment = 6;
    sine(19.2 * LSB_50MV, 7, 128);

    // a reset shorter than a conversion
    segment = 7;
    VIN = 5 * LSB_50MV;
    pulse_reset(0);
    repeat (8) @(posedge CLK);

    // The ramps must have reached both ends of the code range.
    for (int n = 1; n <= 4; n++) begin
      if (lowest[n] != 0 || highest[n] != 31) begin
        failures++;
        $display("FAIL: the %s read codes %0d to %0d only", segment_names[n], lowest[n], highest[n]);
      end
    end

    wait (known_answers.done);
    $display("checks around the model: %0d", checks);
    $display("checks = %0d", checks + known_answers.checks);
    $display("failures = %0d", failures + known_answers.failures);
    $display("unknown_outputs = %0d", unknown_outputs + known_answers.unknown_outputs);
    $finish;
  end

endmodule
