// k0 is w0 over the mean shrink at tt and 27 C, from the shrink bench
module sequencer #(parameter int K0 = 78) (
  input  logic        clk,
  input  logic        en,
  input  logic [7:0]  johnson,
  input  logic        passes,
  input  logic        busy,
  input  logic        trip,
  output logic        bias_en, go_ref, go_ramp, run, clear_n, valid, error,
  output logic [11:0] code_ref, code_temp);

  typedef enum logic [2:0] {
    DRAIN, REF, CAPTURE_REF, GAP, RAMP, CAPTURE_TEMP, DONE, FAIL
  } state_t;

  // counts of slow cycles, two clock cycles each
  localparam int IDLE_SLOW = 3;
  localparam logic [4:0] DRAIN_AGE = 5'd29;
  localparam logic [4:0] BIAS_AGE = 5'd1;
  localparam logic [5:0] DEADLINE = 6'd1;

  state_t     state;
  logic [1:0] wake;
  logic       rst_n, wake_clk;
  logic       slow, age_clk, deadline_clk, control_clk, control_en, sync_clk, sync_on;
  logic [4:0] age;
  logic [5:0] deadline;
  logic [1:0] passes_sync, busy_sync, trip_sync;
  logic       passes_last, pass;
  logic [1:0] idle;
  logic       armed, read, converting, finished;
  logic [1:0] gap;
  logic       aged, age_mark, drain_done, timed_out;
  logic [6:0] laps;
  logic       load_ref, load_temp, ref_clk, temp_clk;
  // kept, so that synthesis leaves the gates between the moving inputs and the decode
  (* keep *) logic [7:0] johnson_read, passes_read;
  logic [3:0] ones;
  logic [3:0] cells;
  logic [11:0] code;

  // reset release
  // the or holds the wake clock high from the release on, so both stages stop
  assign wake_clk = clk | rst_n;

  always_ff @(posedge wake_clk or negedge en)
    if (!en) wake <= '0;
    else     wake <= {wake[0], 1'b1};

  assign rst_n = wake[1];

  // slow clock, the only register on clk
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) slow <= 1'b0;
    else        slow <= ~slow;

  // age, a ripple down counter of slow cycles that stops at the bias mark
  assign age_clk = slow | aged;

  always_ff @(posedge age_clk or negedge rst_n)
    if (!rst_n) age[0] <= 1'b0;
    else        age[0] <= ~age[0];

  for (genvar i = 1; i < 5; i++) begin : g_age
    always_ff @(posedge age[i - 1] or negedge rst_n)
      if (!rst_n) age[i] <= 1'b0;
      else        age[i] <= ~age[i];
  end

  // deadline, a ripple down counter of slow cycles while run is high
  assign deadline_clk = slow | ~run;

  always_ff @(posedge deadline_clk or negedge run)
    if (!run) deadline[0] <= 1'b0;
    else      deadline[0] <= ~deadline[0];

  for (genvar i = 1; i < 6; i++) begin : g_deadline
    always_ff @(posedge deadline[i - 1] or negedge run)
      if (!run) deadline[i] <= 1'b0;
      else      deadline[i] <= ~deadline[i];
  end

  // passes above the first, a ripple chain of the pass flip-flop's output
  always_ff @(negedge passes or negedge clear_n)
    if (!clear_n) laps[0] <= 1'b0;
    else          laps[0] <= ~laps[0];

  for (genvar i = 1; i < 7; i++) begin : g_laps
    always_ff @(negedge laps[i - 1] or negedge clear_n)
      if (!clear_n) laps[i] <= 1'b0;
      else          laps[i] <= ~laps[i];
  end

  // input synchronisers and the idle count
  // they are clocked only from the first conversion to the second's capture, not in
  // the bias wait or after the reading; state changes just after slow rises, while
  // the or gate's output is held high, so the gate passes whole slow cycles
  assign sync_on = state != DRAIN && state != DONE && state != FAIL;
  assign sync_clk = slow | ~sync_on;
  assign converting = run & clear_n;
  assign pass = passes_sync[1] ^ passes_last;

  always_ff @(posedge sync_clk or negedge rst_n)
    if (!rst_n) begin
      passes_sync <= '0;
      busy_sync   <= '0;
      trip_sync   <= '0;
      passes_last <= 1'b0;
      idle        <= '0;
      armed       <= 1'b0;
      read        <= 1'b0;
    end else begin
      passes_sync <= {passes_sync[0], passes};
      busy_sync   <= {busy_sync[0], busy};
      // a trip is kept until the ramp is released
      trip_sync   <= {trip_sync[0] | (trip_sync[1] & go_ramp), trip};
      passes_last <= passes_sync[1];

      if (!converting) begin
        idle  <= '0;
        armed <= 1'b0;
        read  <= 1'b0;
      end else if (pass) begin
        idle  <= '0;
        armed <= 1'b1;
        read  <= 1'b0;
      end else if (busy_sync[1]) begin
        idle <= '0;
        read <= 1'b0;
      end else if (armed && idle != 2'(IDLE_SLOW)) begin
        idle <= idle + 1'b1;
        read <= idle == 2'(IDLE_SLOW - 1);
      end
    end

  // the johnson code and the pass count reach the decode only once the loop is idle
  assign johnson_read = johnson & {8{read}};
  assign passes_read = {laps, passes} & {8{read}};

  // cells past the last whole pass, from the johnson code
  // the A taps set the chain and the B taps clear it, so 11100000 is three cells
  // into line A and 00011111 three cells into line B
  always_comb begin
    ones = '0;
    for (int i = 0; i < 8; i++)
      ones = ones + 4'(johnson_read[i]);
  end

  assign cells = johnson_read[0] ? ones : (ones == 0 ? 4'd0 : 4'(16 - ones));

  assign code = {passes_read, 4'b0} + {8'b0, cells} + 12'(K0);

  // conversion control, clocked only on the slow cycles where it can change
  assign finished = armed && idle == 2'(IDLE_SLOW) && !pass && !busy_sync[1] &&
                    (state == REF || trip_sync[1]);
  assign timed_out = deadline == DEADLINE;
  assign drain_done = age == DRAIN_AGE;
  assign age_mark = !aged && age == BIAS_AGE;

  always_comb begin
    case (state)
      DRAIN:             control_en = !bias_en || drain_done;
      REF, RAMP:         control_en = finished || timed_out;
      CAPTURE_REF, GAP,
      CAPTURE_TEMP:      control_en = 1'b1;
      default:           control_en = 1'b0;
    endcase
    if (age_mark) control_en = 1'b1;
  end

  // the enable changes only while slow is high, just after its rising edge, so the
  // or gate passes whole slow cycles
  assign control_clk = slow | ~control_en;

  always_ff @(posedge control_clk or negedge rst_n)
    if (!rst_n) begin
      state     <= DRAIN;
      gap       <= '0;
      aged      <= 1'b0;
      load_ref  <= 1'b0;
      load_temp <= 1'b0;
      bias_en   <= 1'b0;
      go_ref    <= 1'b0;
      go_ramp   <= 1'b0;
      run       <= 1'b0;
      clear_n   <= 1'b0;
      valid     <= 1'b0;
      error     <= 1'b0;
    end else begin
      if (age_mark) aged <= 1'b1;

      case (state)
        DRAIN: begin
          bias_en <= 1'b1;
          if (drain_done) begin
            state   <= REF;
            go_ref  <= 1'b1;
            run     <= 1'b1;
            clear_n <= 1'b1;
          end
        end

        REF, RAMP: begin
          if (finished) begin
            if (state == REF) begin
              state    <= CAPTURE_REF;
              load_ref <= 1'b1;
            end else begin
              state     <= CAPTURE_TEMP;
              load_temp <= 1'b1;
            end
          end else if (timed_out) begin
            state   <= FAIL;
            error   <= 1'b1;
            bias_en <= 1'b0;
            go_ref  <= 1'b0;
            go_ramp <= 1'b0;
            run     <= 1'b0;
          end
        end

        CAPTURE_REF: begin
          state    <= GAP;
          load_ref <= 1'b0;
          go_ref   <= 1'b0;
          run      <= 1'b0;
          gap      <= '0;
        end

        // clear is asserted one slow cycle after the code register is loaded, to keep
        // its hold time, and kept until the synchroniser and edge detector have settled
        // with the pass flip-flop low, so that clearing a set pass flip-flop is never
        // counted as a pass; the ramp is released no earlier than the slow cycle after
        // the bias mark
        GAP: begin
          clear_n <= 1'b0;
          if (gap != 2'd3) gap <= gap + 1'b1;
          if (gap == 2'd3 && aged) begin
            state   <= RAMP;
            go_ramp <= 1'b1;
            run     <= 1'b1;
            clear_n <= 1'b1;
          end
        end

        CAPTURE_TEMP: begin
          state     <= DONE;
          load_temp <= 1'b0;
          valid     <= 1'b1;
          bias_en   <= 1'b0;
          go_ramp   <= 1'b0;
              run       <= 1'b0;
        end

        default: ;
      endcase
    end

  // code registers, clocked once, on the slow edge that ends their load pulse
  assign ref_clk = slow | ~load_ref;
  assign temp_clk = slow | ~load_temp;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) code_ref <= '0;
    else        code_ref <= code;

  always_ff @(posedge temp_clk or negedge rst_n)
    if (!rst_n) code_temp <= '0;
    else        code_temp <= code;

endmodule
