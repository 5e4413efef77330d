`timescale 1ps/1ps

module tb_sequencer;

  // the netlist is synthesised with the sequencer's own K0
`ifdef NETLIST
  localparam int K0 = 78;
`else
  localparam int K0 = 37;
`endif
  localparam int PERIOD = 8000;
  localparam int CLOCK_TO_Q = 100;
  localparam int TIMEOUT = 4_000_000;

  // case settings
  integer cell_delay = 1000;
  integer fall_delay = 980;
  integer shrink = 20;
  integer ramp_width = 6000;
  integer pass_late = 0;
  bit     trip_enabled = 1;
  bit     trip_to_sequencer = 1;

  logic        clk_free = 0;
  logic        en;
  logic        clk;
  logic [7:0]  johnson;
  logic        passes, busy, trip;
  logic        bias_en, go_ref, go_ramp, run, clear_n, valid, error;
  logic [11:0] code_ref, code_temp;

  integer checks = 0;
  integer failures = 0;
  integer unknown_outputs = 0;
  integer passed_cases = 0;
  integer failed_cases = 0;
  integer case_failures;

  always #(PERIOD / 2) clk_free = ~clk_free;

  // static clock gate at the pin
  assign clk = clk_free & en;

`ifdef NETLIST
  sequencer dut (
`else
  sequencer #(.K0(K0)) dut (
`endif
    .clk, .en, .johnson, .passes, .busy, .trip,
    .bias_en, .go_ref, .go_ramp, .run, .clear_n, .valid, .error,
    .code_ref, .code_temp);

  // the analog macro as the sequencer sees it
  logic ref_pulse, ramp_pulse;

  loop_model #(.CLOCK_TO_Q(100 * CLOCK_TO_Q)) macro (
    .clk, .go_ref, .go_ramp, .run, .clear_n,
    .cell_delay(100 * cell_delay), .fall_delay(100 * fall_delay), .ramp_width(100 * ramp_width),
    .pass_late(100 * pass_late), .trip_enabled, .trip_to_sequencer,
    .johnson, .passes, .busy, .trip, .ref_pulse, .ramp_pulse);

  // reference counts
  integer ref_pulses, ramp_pulses;
  always @(posedge ref_pulse) ref_pulses++;
  always @(posedge ramp_pulse) ramp_pulses++;

  integer invariant_errors;
  always @(posedge clk_free)
    if (en === 1'b1 && $time > 0) begin
      if (go_ref && go_ramp) invariant_errors++;
      if (!clear_n && run) invariant_errors++;
      if (valid && error) invariant_errors++;
    end

  // event times
  time en_rise, bias_rise, clear_rise, ref_rise, ramp_rise, clear_fall, ref_fall, end_time;
  always @(posedge bias_en) bias_rise = $time;
  always @(posedge clear_n) clear_rise = $time;
  always @(negedge clear_n) clear_fall = $time;
  always @(posedge go_ref) ref_rise = $time;
  always @(negedge go_ref) ref_fall = $time;
  always @(posedge go_ramp) ramp_rise = $time;

  // code registers seen mid-cycle and on every change, to check that each holds zero
  // until its capture
  integer ref_changes, temp_changes, early_ref_changes, early_temp_changes;
  logic [11:0] ref_last, temp_last;
  time ref_change_time, temp_change_time;

  always @(negedge clk_free)
    if (en === 1'b1) begin
      if (code_ref !== ref_last) begin
        ref_changes++;
        ref_change_time = $time;
        ref_last = code_ref;
      end
      if (code_temp !== temp_last) begin
        temp_changes++;
        temp_change_time = $time;
        temp_last = code_temp;
      end
    end

  always @(code_ref) if (en === 1'b1 && ref_rise == 0) early_ref_changes++;
  always @(code_temp) if (en === 1'b1 && ramp_rise == 0) early_temp_changes++;

  integer delays[4] = '{813, 1000, 1500, 2000};
  integer shrinks[4] = '{11, 13, 19, 26};
  integer widths[5] = '{3000, 4500, 6300, 8900, 10500};
  integer s;

  task automatic check(input string what, input bit ok);
    checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      $display("  FAIL %s", what);
    end
  endtask

  function automatic integer count_unknown();
    logic [30:0] outputs;
    integer n = 0;
    outputs = {bias_en, go_ref, go_ramp, run, clear_n, valid, error, code_ref, code_temp};
    for (int i = 0; i < 31; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n++;
    return n;
  endfunction

  // cells crossed by a pulse of width w before it dies
  function automatic integer cells_crossed(input integer w);
    if (w <= cell_delay) return 0;
    return (w - cell_delay + shrink - 1) / shrink;
  endfunction

  task automatic clear_codes();
    ref_changes = 0;
    temp_changes = 0;
    early_ref_changes = 0;
    early_temp_changes = 0;
    ref_last = '0;
    temp_last = '0;
  endtask

  task automatic check_codes(input string name);
    check($sformatf("%s code_ref zero until its capture", name),
          early_ref_changes == 0 &&
          (code_ref === '0 ? ref_changes == 0 : ref_changes == 1 && ref_change_time > ref_rise));
    check($sformatf("%s code_temp zero until its capture", name),
          early_temp_changes == 0 &&
          (code_temp === '0 ? temp_changes == 0 : temp_changes == 1 && temp_change_time > ramp_rise));
  endtask

  task automatic setup(input integer delay, input integer cell_shrink, input integer width);
    cell_delay = delay;
    shrink = cell_shrink;
    fall_delay = delay - cell_shrink;
    ramp_width = width;
    pass_late = 0;
    trip_enabled = 1;
    trip_to_sequencer = 1;
  endtask

  task automatic power_down();
    en = 1'b0;
    #(5 * PERIOD);
    check("outputs low while en is low",
          {bias_en, go_ref, go_ramp, run, clear_n, valid, error, code_ref, code_temp} === '0);
  endtask

  task automatic start_case(input integer delay, input integer cell_shrink, input integer width);
    case_failures = 0;
    power_down();
    setup(delay, cell_shrink, width);
  endtask

  task automatic wake();
    ref_pulses = 0;
    ramp_pulses = 0;
    invariant_errors = 0;
    ref_rise = 0;
    ramp_rise = 0;
    clear_codes();
    @(posedge clk_free);
    #(3000);
    en = 1'b1;
    en_rise = $time;
  endtask

  task automatic finish_case(input string name);
    if (case_failures == 0) passed_cases++;
    else                    failed_cases++;
    $display("%-28s %s", name, case_failures == 0 ? "pass" : "FAIL");
  endtask

  task automatic wait_end();
    fork
      begin : wait_done
        wait (valid === 1'b1 || error === 1'b1);
      end
      begin : wait_timeout
        #(TIMEOUT);
      end
    join_any
    disable fork;
    end_time = $time;
    #(4 * PERIOD);
  endtask

  // one reading that must succeed
  task automatic reading(input string name, input integer delay, input integer cell_shrink,
                         input integer width, input integer late = 0);
    integer expect_ref, expect_temp;
    start_case(delay, cell_shrink, width);
    pass_late = late;
    expect_ref = cells_crossed(PERIOD) + K0;
    expect_temp = cells_crossed(width) + K0;
    wake();
    wait_end();

    check($sformatf("%s valid", name), valid === 1'b1);
    check($sformatf("%s no error", name), error === 1'b0);
    check($sformatf("%s code_ref %0d, expected %0d", name, code_ref, expect_ref),
          code_ref === 12'(expect_ref));
    check($sformatf("%s code_temp %0d, expected %0d", name, code_temp, expect_temp),
          code_temp === 12'(expect_temp));
    check($sformatf("%s bias_en three edges after en", name),
          bias_rise > en_rise && bias_rise - en_rise < 3 * PERIOD);
    check($sformatf("%s drain of six cycles", name), ref_rise - bias_rise == 6 * PERIOD);
    check($sformatf("%s clear_n rises with go_ref", name), clear_rise <= ramp_rise && ref_rise > 0);
    check($sformatf("%s go_ramp at least 512 ns after en", name), ramp_rise - en_rise >= 512_000);
    check($sformatf("%s clear held three cycles before go_ramp", name),
          clear_fall > ref_fall && ramp_rise - clear_fall >= 3 * PERIOD);
    check($sformatf("%s one reference pulse", name), ref_pulses == 1);
    check($sformatf("%s one ramp pulse", name), ramp_pulses == 1);
    check($sformatf("%s ramp released and bias off", name),
          !bias_en && !go_ramp && !run && !go_ref);
    check_codes(name);
    check($sformatf("%s invariants", name), invariant_errors == 0);
    $display("  reference m = %0d p = %0d, ramp m = %0d p = %0d, valid at %0d ns",
             (code_ref - K0) / 16, (code_ref - K0) % 16,
             (code_temp - K0) / 16, (code_temp - K0) % 16, (end_time - en_rise) / 1000);
    finish_case(name);
  endtask

  // one conversion that must end in error, dropping run
  task automatic failed_reading(input string name);
    wait_end();
    check($sformatf("%s error", name), error === 1'b1);
    check($sformatf("%s not valid", name), valid === 1'b0);
    check($sformatf("%s run dropped", name), run === 1'b0);
    check($sformatf("%s bias off", name),
          bias_en === 1'b0 && go_ref === 1'b0 && go_ramp === 1'b0);
    check_codes(name);
    check($sformatf("%s ended within the deadline", name),
          end_time - (ramp_rise > 0 ? ramp_rise : ref_rise) <= 129 * PERIOD);
    check($sformatf("%s invariants", name), invariant_errors == 0);
    finish_case(name);
  endtask

  initial begin
    // reset test
    #(100);
    en = 1'b0;
    #(3 * PERIOD);
    unknown_outputs = count_unknown();
    check("outputs known after reset", unknown_outputs == 0);

    // normal readings
    reading("normal reading", 1000, 21, 6000);
    // reference conversions that outlast the bias wait, so that the clear gap is
    // at its shortest when the pass flip-flop is cleared from 1 and from 0
    reading("odd m reference", 1000, 16, 5010);
    reading("even m reference", 1100, 14, 5010);

    // loops of 13 to 32 ns, shrinks that keep t_cell/shrink within 80
    begin
      for (int i = 0; i < 4; i++)
        for (int j = 0; j < 5; j++) begin
          s = shrinks[i] + j;
          // keep clear of exact death at a cell input, where the model races
          while ((PERIOD - delays[i]) % s == 0 || (widths[j] - delays[i]) % s == 0) s++;
          reading($sformatf("loop %0d ps, width %0d ps", 16 * delays[i], widths[j]),
                  delays[i], s, widths[j]);
        end
    end

    // a 32 ns loop, first toggle after the idle window
    reading("32 ns loop", 2000, 26, 10500);

    // late-resolving toggle at B8, death at B8 and just before it
    reading("late toggle, dies at B8", 1000, 36, 5000, 7000);
    reading("late toggle, dies at B7", 1000, 51, 5000, 7000);

    // loop stuck high, no trip
    start_case(1000, 20, 6000);
    trip_enabled = 0;
    wake();
    failed_reading("loop stuck high");

    // pulse ends but the trip never reaches the sequencer
    start_case(1000, 20, 6000);
    trip_to_sequencer = 0;
    wake();
    failed_reading("ramp with no trip");

    // pulse dies before B8
    start_case(1000, 1500, 6000);
    wake();
    failed_reading("dies before B8");

    // en low for one cycle mid-conversion, 32 ns loop
    start_case(2000, 21, 7000);
    wake();
    wait (go_ref === 1'b1);
    #(5 * PERIOD + 1000);
    en = 1'b0;
    #(PERIOD);
    en = 1'b1;
    en_rise = $time;
    ref_pulses = 0;
    ramp_pulses = 0;
    wait_end();
    check("en glitch valid", valid === 1'b1 && error === 1'b0);
    check($sformatf("en glitch code_ref %0d, expected %0d", code_ref, cells_crossed(PERIOD) + K0),
          code_ref === 12'(cells_crossed(PERIOD) + K0));
    check($sformatf("en glitch code_temp %0d, expected %0d", code_temp, cells_crossed(7000) + K0),
          code_temp === 12'(cells_crossed(7000) + K0));
    check("en glitch one reference pulse after restart", ref_pulses == 1);
    finish_case("en low for one cycle");

    // en low after valid clears everything
    case_failures = 0;
    power_down();
    finish_case("power down after reading");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed_cases, failed_cases);
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
