// Memoryless AM-AM and AM-PM envelope model of the 28 GHz power amplifier.
module pa_model (
  input  real in_i,    // incident wave on 50 ohm, V peak
  input  real in_q,
  output real out_i,   // load voltage on 50 ohm, V peak
  output real out_q
);

  `include "pa_model_params.svh"

  real amplitude;
  real drive;
  real ratio;
  real compression;
  real magnitude;
  real scale;
  real phase;

  // SMALL-SIGNAL COMPRESSION
  assign amplitude = $sqrt(in_i * in_i + in_q * in_q);
  assign drive = amplitude
                 * (1.0 - DROOP * amplitude ** 2 / (amplitude ** 2 + A_DROOP ** 2));

  // RAPP CURVE
  assign ratio = GAIN * drive / VSAT;
  assign compression = 1.0 - (1.0 + ratio ** (2.0 * P)) ** (-1.0 / (2.0 * P));
  assign magnitude = GAIN * drive * (1.0 - compression);

  // Zero input gives zero output, so no 0/0 reaches the output.
  assign scale = (amplitude > 0.0) ? magnitude / amplitude : 0.0;

  // AM-PM
  assign phase = (amplitude > 0.0) ? PHI_SOFT * amplitude ** 2 / (amplitude ** 2 + A_SOFT ** 2)
                                     + PHI_SAT * compression
                                   : 0.0;

  // OUTPUT PHASOR
  assign out_i = scale * (in_i * $cos(phase) - in_q * $sin(phase));
  assign out_q = scale * (in_i * $sin(phase) + in_q * $cos(phase));

endmodule
