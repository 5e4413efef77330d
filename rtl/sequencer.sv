// k0 is w0 over the mean shrink at tt and 27 C, from the shrink bench
module sequencer #(parameter int K0 = 78) (
  input  logic        clk,
  input  logic        en,
  input  logic [15:0] tap,
  input  logic        b8,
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
  logic [1:0] tap_sync, b8_sync, trip_sync;
  logic       tap_last;
  logic       pass;
  logic [6:0] age;
  logic [6:0] count;
  logic [2:0] idle;
  logic       armed, trip_seen;
  logic [7:0] passes;
  logic       load_ref, load_temp;
  logic [14:0] ahead;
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
      tap_sync  <= '0;
      b8_sync   <= '0;
      trip_sync <= '0;
      tap_last  <= 1'b0;
    end else begin
      tap_sync  <= {tap_sync[0], tap[15]};
      b8_sync   <= {b8_sync[0], b8};
      trip_sync <= {trip_sync[0], trip};
      tap_last  <= tap_sync[1];
    end

  assign pass = tap_sync[1] ^ tap_last;

  // cycles since wake, saturating
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                        age <= '0;
    else if (age != 7'(BIAS_CYCLES))   age <= age + 1'b1;

  // cells past the last whole pass
  assign ahead = tap[14:0] ^ {15{tap[15]}};

  always_comb begin
    cells = '0;
    for (int i = 0; i < 15; i++)
      cells = cells + 4'(ahead[i]);
  end

  assign code = {passes, 4'b0} + {8'b0, cells} + 12'(K0);

  // conversion control
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= DRAIN;
      count     <= '0;
      idle      <= '0;
      armed     <= 1'b0;
      trip_seen <= 1'b0;
      passes    <= '0;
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
            passes <= passes + 1'b1;
            armed  <= 1'b1;
            idle   <= '0;
          end else if (armed && !b8_sync[1] && idle != 3'(IDLE_CYCLES)) begin
            idle <= idle + 1'b1;
          end else if (b8_sync[1]) begin
            idle <= '0;
          end

          if (armed && idle == 3'(IDLE_CYCLES) && !pass && !b8_sync[1] &&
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
        // and kept until the synchroniser and edge detector have settled with B8's
        // flip-flop low, so that clearing a set B8 flip-flop is never counted as a pass
        GAP: begin
          if (count != 7'd7) count <= count + 1'b1;
          clear_n <= 1'b0;
          if (count >= 7'd5 && age == 7'(BIAS_CYCLES)) begin
            state     <= RAMP;
            count     <= '0;
            idle      <= '0;
            armed     <= 1'b0;
            trip_seen <= 1'b0;
            passes    <= '0;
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
