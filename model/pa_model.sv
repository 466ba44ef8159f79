// Memoryless AM-AM and AM-PM envelope model of the 28 GHz power amplifier.
module pa_model (
  input  real in_i,    // incident wave on 50 ohm, V peak
  input  real in_q,
  output real out_i,   // load voltage on 50 ohm, V peak
  output real out_q
);

  `include "pa_model_params.svh"

  real amplitude;
  real magnitude;
  real scale;
  real phase;

  // AM-AM (Rapp)
  assign amplitude = $sqrt(in_i * in_i + in_q * in_q);
  assign magnitude = GAIN * amplitude
                     / (1.0 + (GAIN * amplitude / VSAT) ** (2.0 * P)) ** (1.0 / (2.0 * P));

  // Zero input gives zero output. Both ratios are guarded, so no 0/0 reaches the output.
  assign scale = (amplitude > 0.0) ? magnitude / amplitude : 0.0;

  // AM-PM
  assign phase = (amplitude > 0.0) ? PHI_SAT * amplitude ** 2 / (amplitude ** 2 + A_PHI ** 2)
                                   : 0.0;

  // Input phasor scaled and turned
  assign out_i = scale * (in_i * $cos(phase) - in_q * $sin(phase));
  assign out_q = scale * (in_i * $sin(phase) + in_q * $cos(phase));

endmodule
