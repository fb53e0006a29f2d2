// Testbench that drives the modulator model with a pixel and writes its bits and decimated words.

`timescale 1ns / 1ps

module model_bench;

  localparam real HALF_PERIOD = 976.5625;
  localparam real PI          = 3.14159265358979;

  function automatic real setting(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model_bench: no +%s", name);
    return value;
  endfunction

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        bs;
  logic [21:0] word;
  logic        valid;
  real         pixel_ff;

  always #HALF_PERIOD clk = ~clk;

  modulator_model dut (
    .clk      (clk),
    .rst      (rst),
    .pixel_ff (pixel_ff),
    .bs       (bs)
  );

  decimator decimate (
    .clk   (clk),
    .rst   (rst),
    .bs    (bs),
    .word  (word),
    .valid (valid)
  );

  // STIMULUS
  // A list of static pixels, each held for a number of cycles, or a sine.
  integer reset_cycles, cycles, hold_cycles, points, cycle;
  real    sine_mid_ff, sine_amplitude_ff, sine_cycles_per_period;
  real    pixels [0:4095];
  integer pixel_file, bits_file, words_file, count;
  string  pixel_path, bits_path, words_path;

  initial begin
    reset_cycles = $rtoi(setting("reset_cycles"));
    cycles       = $rtoi(setting("cycles"));
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "model_bench: no +bits");
    if (!$value$plusargs("words=%s", words_path)) $fatal(1, "model_bench: no +words");

    if ($value$plusargs("pixels=%s", pixel_path)) begin
      hold_cycles = $rtoi(setting("hold_cycles"));
      pixel_file  = $fopen(pixel_path, "r");
      if (pixel_file == 0) $fatal(1, "model_bench: cannot read %s", pixel_path);
      points = 0;
      while (points < 4096 && $fscanf(pixel_file, "%f", pixels[points]) == 1) points++;
      $fclose(pixel_file);
      if (points == 0) $fatal(1, "model_bench: no pixel value in %s", pixel_path);
    end else begin
      points                 = 0;
      sine_mid_ff            = setting("sine_mid_ff");
      sine_amplitude_ff      = setting("sine_amplitude_ff");
      sine_cycles_per_period = setting("sine_cycles_per_period");
    end

    bits_file  = $fopen(bits_path, "w");
    words_file = $fopen(words_path, "w");
    if (bits_file == 0 || words_file == 0) $fatal(1, "model_bench: cannot write the outputs");
  end

  // The pixel moves after each rising edge, so integrator 1 samples it
  // steady through the cycle's p2.
  always @(posedge clk) begin
    if (points > 0) pixel_ff = pixels[(cycle / hold_cycles) < points ? cycle / hold_cycles : points - 1];
    else pixel_ff = sine_mid_ff + sine_amplitude_ff * $sin(2.0 * PI * cycle / sine_cycles_per_period);
  end

  // RUN
  // rst falls on the rising edge that starts cycle reset_cycles, as in the
  // column's testbenches.
  initial begin
    cycle = 0;
    repeat (reset_cycles + 1) @(posedge clk);
    rst <= 1'b0;
  end

  always @(posedge clk) begin
    if (cycle > cycles) begin
      $fclose(bits_file);
      $fclose(words_file);
      $finish;
    end
    if (cycle > 0) $fwrite(bits_file, "%0d\n", bs);
    if (valid === 1'b1) $fwrite(words_file, "%0d\n", word);
    cycle <= cycle + 1;
  end

endmodule
