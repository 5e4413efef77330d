`timescale 1ps/10fs

// one reading at tt and 27 C on the routed netlist, with the loop model of
// tests/logic/tb_sequencer.sv, writing every change of the sequencer's inputs
module reading;

  localparam int PERIOD = 8000;
  localparam int CLOCK_TO_Q = 100;
  localparam int TIMEOUT = 3_000_000;

  // a loop of 17.4 ns, and a shrink that reads 8 ns as 364 and the
  // 6.63 ns ramp pulse as 307 with K0 = 78
  localparam realtime CELL_DELAY = 1090.0;
  localparam realtime SHRINK = 24.2;
  localparam realtime RAMP_WIDTH = 6630.0;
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

  // pulse former
  logic ref_first, ref_second, ramp_open, comparator;
  logic ref_pulse, ramp_pulse, pulse;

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

  initial comparator = 1'b0;

  always @(ramp_open)
    if (!ramp_open) comparator = 1'b0;
    else            comparator <= #(RAMP_WIDTH) 1'b1;

  assign ref_pulse = ref_first & ~ref_second;
  assign ramp_pulse = ramp_open & ~comparator;
  assign pulse = ref_pulse | ramp_pulse;
  assign trip = comparator;

  // loop of sixteen shrinking stages
  wire [15:0] stage;
  wire loop_in = pulse | (run & stage[15]);

  assign #(CELL_DELAY, CELL_DELAY - SHRINK) stage[0] = loop_in;
  for (genvar i = 1; i < 16; i++) begin : g_cell
    assign #(CELL_DELAY, CELL_DELAY - SHRINK) stage[i] = stage[i - 1];
  end

  assign busy = stage[15] | ~clear_n;

  // johnson chain
  for (genvar i = 0; i < 8; i++) begin : g_johnson
    wire reset = stage[i + 8] | ~clear_n;
    always @(posedge stage[i] or posedge reset)
      if (reset) johnson[i] <= 1'b0;
      else       johnson[i] <= 1'b1;
  end

  // pass flip-flop
  always @(posedge stage[15] or negedge clear_n)
    if (!clear_n) passes <= 1'b0;
    else          passes <= ~passes;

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
