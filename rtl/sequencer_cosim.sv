`timescale 1ps/1ps

// d_cosim maps the first node of each list in spice/sequencer.spice to the top bit
module sequencer_cosim (
  input  logic [12:0] inputs,
  output logic [30:0] outputs);

  logic [7:0]  johnson;
  logic [11:0] code_ref, code_temp;
  logic        bias_en, go_ref, go_ramp, run, clear_n, valid, error;

  for (genvar i = 0; i < 8; i++) begin : g_johnson
    assign johnson[i] = inputs[10 - i];
  end

  sequencer core (
    .clk(inputs[12]), .en(inputs[11]), .johnson, .passes(inputs[2]), .busy(inputs[1]),
    .trip(inputs[0]),
    .bias_en, .go_ref, .go_ramp, .run, .clear_n, .valid, .error,
    .code_ref, .code_temp);

  assign outputs[30:24] = {bias_en, go_ref, go_ramp, run, clear_n, valid, error};

  for (genvar i = 0; i < 12; i++) begin : g_code
    assign outputs[23 - i] = code_ref[i];
    assign outputs[11 - i] = code_temp[i];
  end

endmodule
