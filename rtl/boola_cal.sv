// Offset calibration sequencer of BOOLA, which keeps one trim code for each of the two gain ranges.
// After reset it routes the core output onto the 200 kOhm calibration resistor, lets the chain settle and
// searches the range-0 code from the MSB down, clearing each bit whose strobe finds current flowing out of
// the core. The first time the synchronised RANGE_REQ is high after that search, it searches the low
// range's code the same way with RANGE = 1; from then on RANGE follows the request and TRIM shows the
// active range's code, until a reset starts over.

`timescale 1ns / 1ps

module boola_cal #(
  parameter int SETTLE_CYCLES = 20,
  parameter int BIT_SETTLE_CYCLES = 4,
  parameter int RANGE_SETTLE_CYCLES = 9
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CMP,
  input  logic       RANGE_REQ,
  output logic [5:0] TRIM,
  output logic       CAL,
  output logic       STROBE,
  output logic       BUSY,
  output logic       RANGE
);

  localparam logic [5:0] MIDSCALE = 6'd32;
  localparam int LONGEST_SETTLE = (SETTLE_CYCLES > RANGE_SETTLE_CYCLES) ? SETTLE_CYCLES
                                                                         : RANGE_SETTLE_CYCLES;
  localparam int COUNT_BITS = $clog2(LONGEST_SETTLE + 1);

  typedef enum logic [1:0] {
    SETTLE,    // CAL high, the chain settles in the range being searched
    SEARCH,    // six bits, MSB first
    WAIT_LOW,  // range-0 code found, low range not yet requested
    DONE       // both codes found
  } state_t;

  // reset synchroniser
  logic [1:0] reset_sync;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  wire run = reset_sync[1];

  // RANGE_REQ comes from the digital core at any time: two flops. range_sync[1] feeds the sequencer, and once
  // both codes exist range_q is a second flop beside it (see DONE).
  logic [1:0] range_sync;

  always_ff @(posedge CLK or negedge run) begin
    if (!run) range_sync <= 2'b00;
    else      range_sync <= {range_sync[0], RANGE_REQ};
  end

  wire range_request = range_sync[1];

  // search
  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic [2:0]            bit_index;
  logic [2:0]            phase;
  logic [5:0]            code_full;  // range 0
  logic [5:0]            code_low;   // range 1
  logic                  range_q;    // RANGE: the range being searched or used, and the code on TRIM
  logic                  cal_q;
  logic                  strobe_q;
  logic                  busy_q;

  // the settling of the range being searched
  wire [COUNT_BITS-1:0] settle_last = range_q ? COUNT_BITS'(RANGE_SETTLE_CYCLES - 1)
                                              : COUNT_BITS'(SETTLE_CYCLES - 1);

  always_ff @(posedge CLK or negedge run) begin
    if (!run) begin
      state     <= SETTLE;
      count     <= '0;
      bit_index <= 3'd5;
      phase     <= '0;
      code_full <= MIDSCALE;
      code_low  <= MIDSCALE;
      range_q   <= 1'b0;
      cal_q     <= 1'b0;
      strobe_q  <= 1'b0;
      busy_q    <= 1'b1;
    end else begin
      case (state)
        SETTLE: begin
          cal_q <= 1'b1;
          if (count == settle_last) begin
            state <= SEARCH;
            phase <= '0;
          end
          count <= count + 1'b1;
        end

        SEARCH: begin
          // phase 0 sets the bit, 1 to 4 settle, 5 strobes; the decision is taken on the edge ending 5
          if (phase == 3'd0) begin
            if (range_q) code_low[bit_index] <= 1'b1;
            else         code_full[bit_index] <= 1'b1;
            phase <= phase + 3'd1;
          end else if (phase == 3'(BIT_SETTLE_CYCLES + 1)) begin
            // CMP is taken once per bit and needs no synchroniser. STROBE rose a whole period before this
            // edge, the comparator decides within a few nanoseconds and its latch holds CMP until the next
            // STROBE. A comparator still undecided here has an input far below one LSB, so this bit may go
            // either way and the code still ends within one LSB. Only this bit of the code depends on CMP.
            if (CMP) begin
              if (range_q) code_low[bit_index] <= 1'b0;
              else         code_full[bit_index] <= 1'b0;
            end
            strobe_q <= 1'b0;
            phase <= '0;
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
            end else if (!range_q && range_request) begin
              // the low range is already requested: its search follows with CAL and BUSY held high
              state     <= SETTLE;
              count     <= '0;
              bit_index <= 3'd5;
              range_q   <= 1'b1;
            end else begin
              cal_q  <= 1'b0;
              busy_q <= 1'b0;
              if (range_q) begin
                state   <= DONE;
                range_q <= range_sync[0];  // see DONE
              end else begin
                state <= WAIT_LOW;
              end
            end
          end else begin
            strobe_q <= phase == 3'(BIT_SETTLE_CYCLES);
            phase <= phase + 3'd1;
          end
        end

        WAIT_LOW: begin
          if (range_request) begin
            state     <= SETTLE;
            count     <= '0;
            bit_index <= 3'd5;
            range_q   <= 1'b1;
            busy_q    <= 1'b1;
          end
        end

        // range_q loads what range_sync[1] loads, so that it is a second synchroniser flop beside it and RANGE
        // equals the synchronised request on every edge, with no gate between the flop and the pin.
        DONE: range_q <= range_sync[0];

        default: state <= DONE;
      endcase
    end
  end

  // The MSB starts set at mid-scale, so phase 0 of bit 5 leaves the code unchanged.
  assign TRIM   = range_q ? code_low : code_full;
  assign RANGE  = range_q;
  assign CAL    = cal_q;
  assign STROBE = strobe_q;
  assign BUSY   = busy_q;

endmodule
