// Real-number model of the column's front end and second-order modulator, one step a clock cycle.

module modulator_model (
  input  logic clk,
  input  logic rst,       // active high, clears both integrators and forces the bit to 0
  input  real  pixel_ff,  // pixel capacitance
  output logic bs         // changes after the falling edge of clk, as the comparator decides in p2
);

  // PARAMETERS OF THE CORNER
  // Every value comes from the block simulations of the same corner and is
  // passed as a plusarg; a missing one stops the run.
  function automatic real setting(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "modulator_model: no +%s", name);
    return value;
  endfunction

  real fe_gain, fe_zero_ff, fe_bow, fe_mid_ff;            // V/fF, fF, V/fF^2, fF
  real int1_pole, int1_input, int1_dac, int1_offset, int1_chop;
  real int2_pole, int2_input, int2_dac, int2_offset, int2_settled;
  real comparator_offset, comparator_hysteresis, comparator_polarity;
  real fe_noise, int1_noise, int2_noise;                  // V rms a sample
  integer seed;

  initial begin
    fe_gain               = setting("fe_gain");
    fe_zero_ff            = setting("fe_zero_ff");
    fe_bow                = setting("fe_bow");
    fe_mid_ff             = setting("fe_mid_ff");
    int1_pole             = setting("int1_pole");
    int1_input            = setting("int1_input");
    int1_dac              = setting("int1_dac");
    int1_offset           = setting("int1_offset");
    int1_chop             = setting("int1_chop");
    int2_pole             = setting("int2_pole");
    int2_input            = setting("int2_input");
    int2_dac              = setting("int2_dac");
    int2_offset           = setting("int2_offset");
    int2_settled          = setting("int2_settled");
    comparator_offset     = setting("comparator_offset");
    comparator_hysteresis = setting("comparator_hysteresis");
    comparator_polarity   = setting("comparator_polarity");
    fe_noise              = setting("fe_noise");
    int1_noise            = setting("int1_noise");
    int2_noise            = setting("int2_noise");
    seed                  = $rtoi(setting("seed"));
  end

  function automatic real gaussian(input real rms);
    integer draw;
    draw = $dist_normal(seed, 0, 1000000);
    return rms * draw / 1.0e6;
  endfunction

  // FRONT END
  // Differential output at the end of p2 against the pixel: the measured gain
  // and zero point, since the pixel does not track the MIM capacitors, and
  // the bow about mid-scale.
  function automatic real front_end(input real cpix_ff);
    return fe_gain * (cpix_ff - fe_zero_ff) + fe_bow * (cpix_ff - fe_mid_ff) ** 2;
  endfunction

  // STATES
  // v1 and v2 are the integrators' differential outputs at the end of p2,
  // where the next stage samples them; w2 is integrator 2 at the end of p1,
  // where the comparator decides. y is the bit in use, +1 with bs high.
  real v1, v2, v1_next, v2_next, w2;
  real sampled1;   // front-end output that integrator 1 holds from p2
  real y;
  real chop;       // integrator 1's OTA polarity, swapped every cycle

  always @(negedge clk) begin
    if (rst !== 1'b0) begin
      v1       = 0.0;
      v2       = 0.0;
      w2       = 0.0;
      y        = -1.0;
      chop     = 1.0;
      bs      <= 1'b0;
    end else begin
      // p1: charge transfer with the bit decided in the last p2. The pole is
      // the leak of the OTA's finite gain, each coefficient a capacitor ratio
      // as settled at the end of p2, and the offset a fixed charge a cycle.
      v1_next = int1_pole * v1 + int1_input * sampled1 + int1_dac * y
                + int1_offset + chop * int1_chop;
      v2_next = int2_pole * v2 + int2_input * (v1 + gaussian(int2_noise)) + int2_dac * y
                + int2_offset;

      // The comparator decides as p2 starts, so it sees integrator 2 as far
      // as it has settled at the end of p1.
      w2 = v2 + int2_settled * (v2_next - v2);
      v1 = v1_next;
      v2 = v2_next;
      chop = -chop;

      // p2: comparator, with hysteresis about the last decision
      if (comparator_polarity * (w2 - comparator_offset) + comparator_hysteresis * y > 0.0)
        y = 1.0;
      else
        y = -1.0;
      bs <= (y > 0.0);
    end

    // p2: integrator 1 samples the front end in reset too
    sampled1 = front_end(pixel_ff) + gaussian(fe_noise) + gaussian(int1_noise);
  end

endmodule
