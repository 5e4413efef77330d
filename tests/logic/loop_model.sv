`timescale 10fs/10fs

// What the sequencer sees of the analog macro: the pulse former, the ramp and its
// comparator, and the loop of sixteen shrinking stages with the Johnson chain and the
// pass flip-flop. Shared by the sequencer's testbench and the reading of the current
// bench (flow/reading.sv).
// CLOCK_TO_Q is the pulse former's clock-to-output time, in units of 10 fs
module loop_model #(parameter int CLOCK_TO_Q = 10000) (
  input  logic       clk, go_ref, go_ramp, run, clear_n,
  // a stage's rise and fall delays, the ramp pulse and a late pass flip-flop, in units
  // of 10 fs, so that a reading's delays may be fractions of a picosecond
  input  var int     cell_delay, fall_delay, ramp_width, pass_late,
  input  logic       trip_enabled, trip_to_sequencer,
  output logic [7:0] johnson,
  output logic       passes, busy, trip, ref_pulse, ramp_pulse);

  // pulse former
  logic ref_first, ref_second, ramp_open, comparator;
  logic pulse;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      ref_first  <= 1'b0;
      ref_second <= 1'b0;
      ramp_open  <= 1'b0;
    end else begin
      ref_first  <= #(CLOCK_TO_Q) go_ref;
      ref_second <= #(CLOCK_TO_Q) ref_first;
      ramp_open  <= #(CLOCK_TO_Q) go_ramp;
    end

  // ramp and comparator
  always @(ramp_open)
    if (!ramp_open) comparator = 1'b0;
    else if (trip_enabled) comparator <= #(ramp_width) 1'b1;

  initial comparator = 1'b0;

  assign ref_pulse = ref_first & ~ref_second;
  assign ramp_pulse = ramp_open & ~comparator;
  assign pulse = ref_pulse | ramp_pulse;
  assign trip = comparator & trip_to_sequencer;

  // loop of sixteen shrinking stages
  // a stage passes a pulse only if it is wider than the rise delay, because the
  // inertial delay cancels a shorter one
  wire [15:0] stage;
  wire loop_in = pulse | (run & stage[15]);

  assign #(cell_delay, fall_delay) stage[0] = loop_in;
  for (genvar i = 1; i < 16; i++) begin : g_cell
    assign #(cell_delay, fall_delay) stage[i] = stage[i - 1];
  end

  assign busy = stage[15] | ~clear_n;

  // johnson chain, set by the A taps and held reset while a B tap is high
  for (genvar i = 0; i < 8; i++) begin : g_johnson
    wire reset = stage[i + 8] | ~clear_n;
    always @(posedge stage[i] or posedge reset)
      if (reset) johnson[i] <= 1'b0;
      else       johnson[i] <= 1'b1;
  end

  // pass flip-flop
  always @(posedge stage[15] or negedge clear_n)
    if (!clear_n) passes <= 1'b0;
    else          passes <= #(pass_late) ~passes;

endmodule
