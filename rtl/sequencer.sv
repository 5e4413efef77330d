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

  localparam int DRAIN_CYCLES = 6;
  localparam int IDLE_CYCLES = 5;
  localparam int BIAS_CYCLES = 64;

  state_t     state;
  logic [1:0] wake;
  logic       rst_n;
  logic [1:0] passes_sync, busy_sync, trip_sync;
  logic       passes_last;
  logic       pass;
  logic [6:0] age;
  logic [6:0] count;
  logic [2:0] idle;
  logic       armed, trip_seen;
  logic [7:0] pass_count;
  logic       load_ref, load_temp;
  logic [3:0] ones;
  logic [3:0] cells;
  logic [11:0] code;

  // reset release
  always_ff @(posedge clk or negedge en)
    if (!en) wake <= '0;
    else     wake <= {wake[0], 1'b1};

  assign rst_n = wake[1];

  // input synchronisers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      passes_sync <= '0;
      busy_sync   <= '0;
      trip_sync   <= '0;
      passes_last <= 1'b0;
    end else begin
      passes_sync <= {passes_sync[0], passes};
      busy_sync   <= {busy_sync[0], busy};
      trip_sync   <= {trip_sync[0], trip};
      passes_last <= passes_sync[1];
    end

  assign pass = passes_sync[1] ^ passes_last;

  // cycles since wake, saturating
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                        age <= '0;
    else if (age != 7'(BIAS_CYCLES))   age <= age + 1'b1;

  // cells past the last whole pass, from the johnson code
  // the A taps set the chain and the B taps clear it, so 11100000 is three cells
  // into line A and 00011111 three cells into line B
  always_comb begin
    ones = '0;
    for (int i = 0; i < 8; i++)
      ones = ones + 4'(johnson[i]);
  end

  assign cells = johnson[0] ? ones : (ones == 0 ? 4'd0 : 4'(16 - ones));

  assign code = {pass_count, 4'b0} + {8'b0, cells} + 12'(K0);

  // conversion control
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= DRAIN;
      count     <= '0;
      idle      <= '0;
      armed     <= 1'b0;
      trip_seen <= 1'b0;
      pass_count <= '0;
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
      case (state)
        DRAIN: begin
          bias_en <= 1'b1;
          if (age == 7'(DRAIN_CYCLES)) begin
            state   <= REF;
            go_ref  <= 1'b1;
            run     <= 1'b1;
            clear_n <= 1'b1;
          end
        end

        REF, RAMP: begin
          count <= count + 1'b1;
          if (trip_sync[1]) trip_seen <= 1'b1;

          if (pass) begin
            pass_count <= pass_count + 1'b1;
            armed  <= 1'b1;
            idle   <= '0;
          end else if (armed && !busy_sync[1] && idle != 3'(IDLE_CYCLES)) begin
            idle <= idle + 1'b1;
          end else if (busy_sync[1]) begin
            idle <= '0;
          end

          if (armed && idle == 3'(IDLE_CYCLES) && !pass && !busy_sync[1] &&
              (state == REF || trip_seen)) begin
            if (state == REF) begin
              state    <= CAPTURE_REF;
              load_ref <= 1'b1;
            end else begin
              state     <= CAPTURE_TEMP;
              load_temp <= 1'b1;
            end
          end else if (count == 7'd127) begin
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
          count    <= '0;
        end

        // clear is asserted one cycle after the code latch closes, to keep its hold time,
        // and kept until the synchroniser and edge detector have settled with the pass
        // flip-flop low, so that clearing a set pass flip-flop is never counted as a pass
        GAP: begin
          if (count != 7'd7) count <= count + 1'b1;
          clear_n <= 1'b0;
          if (count >= 7'd5 && age == 7'(BIAS_CYCLES)) begin
            state     <= RAMP;
            count     <= '0;
            idle      <= '0;
            armed     <= 1'b0;
            trip_seen <= 1'b0;
            pass_count <= '0;
            go_ramp   <= 1'b1;
            run       <= 1'b1;
            clear_n   <= 1'b1;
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

  // code latches
  always_latch
    if (!rst_n)        code_ref <= '0;
    else if (load_ref) code_ref <= code;

  always_latch
    if (!rst_n)         code_temp <= '0;
    else if (load_temp) code_temp <= code;

endmodule
