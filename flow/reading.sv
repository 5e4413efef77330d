`timescale 1ps/10fs

// one reading at tt and 27 C on the routed netlist, with the loop model of the
// sequencer's testbench (tests/logic/loop_model.sv), writing every change of the
// sequencer's inputs
module reading;

  localparam int PERIOD = 8000;
  localparam int TIMEOUT = 3_000_000;

  // a loop of 17.4 ns, and a shrink that reads 8 ns as 364 and the 6.63 ns ramp
  // pulse as 307 with K0 = 78, in units of 10 fs
  localparam int CELL_DELAY = 109_000;
  localparam int SHRINK = 2_420;
  localparam int RAMP_WIDTH = 663_000;
  localparam realtime EN_RISE = 95_000.0;

  logic        clk_free = 0;
  logic        en;
  logic        clk;
  logic [7:0]  johnson;
  logic        passes, busy, trip;
  logic        bias_en, go_ref, go_ramp, run, clear_n, valid, error;
  logic [11:0] code_ref, code_temp;
  integer      events;

  always #(PERIOD / 2) clk_free = ~clk_free;

  // static clock gate at the pin
  assign clk = clk_free & en;

  sequencer dut (
    .clk, .en, .johnson, .passes, .busy, .trip,
    .bias_en, .go_ref, .go_ramp, .run, .clear_n, .valid, .error,
    .code_ref, .code_temp);

  // the analog macro as the sequencer sees it
  logic ref_pulse, ramp_pulse;

  loop_model macro (
    .clk, .go_ref, .go_ramp, .run, .clear_n,
    .cell_delay(CELL_DELAY), .fall_delay(CELL_DELAY - SHRINK), .ramp_width(RAMP_WIDTH),
    .pass_late(0), .trip_enabled(1'b1), .trip_to_sequencer(1'b1),
    .johnson, .passes, .busy, .trip, .ref_pulse, .ramp_pulse);

  // input changes, one line each: time in ps, then clk, en, johnson[0] to
  // johnson[7], passes, busy and trip
  always @(clk or en or johnson or passes or busy or trip) begin
    $fdisplay(events, "%.2f %b %b %b %b %b %b %b %b %b %b %b %b %b", $realtime, clk, en,
              johnson[0], johnson[1], johnson[2], johnson[3], johnson[4], johnson[5],
              johnson[6], johnson[7], passes, busy, trip);
  end

  realtime valid_time;

  initial begin
    events = $fopen("inputs.txt", "w");
    // an edge from unknown, so that the netlist's registers take their reset
    #(100);
    en = 1'b0;
    #(EN_RISE - 100);
    en = 1'b1;
    fork
      wait (valid === 1'b1 || error === 1'b1);
      #(TIMEOUT);
    join_any
    disable fork;
    valid_time = $realtime;
    #(2 * PERIOD);
    $display("en_ps = %.2f", EN_RISE);
    $display("valid_ps = %.2f", valid === 1'b1 ? valid_time : -1.0);
    $display("error = %0d", error);
    $display("code_ref = %0d", code_ref);
    $display("code_temp = %0d", code_temp);
    $display("end_ps = %.2f", $realtime);
    $finish;
  end

endmodule
