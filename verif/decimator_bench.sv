// Self-checking testbench of the decimator against a direct sinc-cubed convolution.

`timescale 1ns / 1ps

module decimator_bench;

  localparam int    RATIO        = 128;
  localparam int    TAPS         = 3 * (RATIO - 1) + 1;
  localparam int    LOOP_WORDS   = 512;  // from the modulator
  localparam int    LEVEL_WORDS  = 4;    // each of all ones and all zeros
  localparam int    WORDS        = LOOP_WORDS + 2 * LEVEL_WORDS;
  localparam int    CYCLES       = WORDS * RATIO + 2;
  localparam int    LATENCY      = 1;    // from the rising edge of a block's last bit
  localparam real   HALF_PERIOD  = 976.5625;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        bs;
  logic [21:0] word;
  logic        valid;

  always #HALF_PERIOD clk = ~clk;

  // STIMULUS
  // The modulator model with the design's nominal coefficients, from the
  // plusargs that decimator_bench.sh passes, and a pixel sine at 250 Hz that
  // swings the loop's input over half the feedback level.
  localparam real PI              = 3.14159265358979;
  localparam int  SINE_PERIOD     = 2048;   // clk cycles
  localparam real SINE_MID_FF     = 164.0;  // the nominal front end's zero point
  localparam real SINE_AMPLITUDE  = 52.0;   // fF

  logic modulated;
  logic forced;
  logic level;
  real  pixel_ff = SINE_MID_FF;
  int   sine_cycle = 0;

  always @(posedge clk) begin
    pixel_ff   <= SINE_MID_FF + SINE_AMPLITUDE * $sin(2.0 * PI * sine_cycle / SINE_PERIOD);
    sine_cycle <= sine_cycle + 1;
  end

  modulator_model stimulus (
    .clk      (clk),
    .rst      (rst),
    .pixel_ff (pixel_ff),
    .bs       (modulated)
  );

  assign bs = forced ? level : modulated;

  decimator dut (
    .clk   (clk),
    .rst   (rst),
    .bs    (bs),
    .word  (word),
    .valid (valid)
  );

  // REFERENCE
  longint response [TAPS];
  longint box      [TAPS];
  bit     bits     [CYCLES];
  int     cycle = 0;

  initial begin
    for (int j = 0; j < TAPS; j++) response[j] = (j < RATIO);
    for (int stage = 1; stage < 3; stage++) begin
      for (int j = 0; j < TAPS; j++) box[j] = response[j];
      for (int j = 0; j < TAPS; j++) begin
        response[j] = 0;
        for (int k = 0; k < RATIO; k++)
          if (j - k >= 0) response[j] += box[j - k];
      end
    end
  end

  function automatic longint expected(int index);
    longint sum = 0;
    int last = index * RATIO + RATIO - 1;
    for (int j = 0; j < TAPS; j++)
      if (last - j >= 0) sum += response[j] * bits[last - j];
    return sum;
  endfunction

  // CHECKER
  int received = 0;
  int failures = 0;

  always @(posedge clk) begin
    if (rst === 1'b0) begin
      if (cycle < CYCLES) bits[cycle] = bs;
      cycle <= cycle + 1;
    end
  end

  // Each word must come LATENCY cycles after the edge that takes its block's
  // last bit, so a word on the wrong cycle counts as a failure too.
  always @(negedge clk) begin
    if (rst === 1'b0 && valid !== 1'b0) begin
      if (valid !== 1'b1 || received >= WORDS
          || cycle != received * RATIO + RATIO + LATENCY
          || word !== 22'(expected(received))) begin
        failures++;
        if (failures <= 10)
          $display("word %0d at cycle %0d: %0d, expected %0d", received, cycle, word,
                   received < WORDS ? expected(received) : -1);
      end
      received++;
    end
  end

  // RUN
  initial begin
    forced = 1'b0;
    level  = 1'b0;
    repeat (3) @(negedge clk);
    rst <= 1'b0;

    repeat (LOOP_WORDS * RATIO) @(negedge clk);
    forced <= 1'b1;
    level  <= 1'b1;
    repeat (LEVEL_WORDS * RATIO) @(negedge clk);
    level  <= 1'b0;
    repeat (LEVEL_WORDS * RATIO + 2) @(negedge clk);

    if (received < WORDS) failures += WORDS - received;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
