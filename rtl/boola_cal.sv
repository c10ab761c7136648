// Offset calibration sequencer of BOOLA.
// After reset is released we route the core output onto the calibration resistor, let the chain settle,
// and search the six trim bits from the MSB down. For each bit we set it, wait for the input stage and the
// 200 kOhm node to settle, strobe the comparator for one cycle and clear the bit again if the comparator
// sees current flowing out of the core. The code found is held until the next reset.

`timescale 1ns / 1ps

module boola_cal #(
  parameter int SETTLE_CYCLES = 20,
  parameter int BIT_SETTLE_CYCLES = 4
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CMP,
  output logic [5:0] TRIM,
  output logic       CAL,
  output logic       STROBE,
  output logic       BUSY
);

  localparam logic [5:0] MIDSCALE = 6'd32;

  typedef enum logic [1:0] {
    SETTLE,
    SEARCH,
    DONE
  } state_t;

  // reset synchroniser
  logic [1:0] reset_sync;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  wire run = reset_sync[1];

  // search
  state_t     state;
  logic [4:0] count;
  logic [2:0] bit_index;
  logic [2:0] phase;
  logic [5:0] code;
  logic       cal_q;
  logic       strobe_q;
  logic       busy_q;

  always_ff @(posedge CLK or negedge run) begin
    if (!run) begin
      state     <= SETTLE;
      count     <= '0;
      bit_index <= 3'd5;
      phase     <= '0;
      code      <= MIDSCALE;
      cal_q     <= 1'b0;
      strobe_q  <= 1'b0;
      busy_q    <= 1'b1;
    end else begin
      case (state)
        SETTLE: begin
          cal_q <= 1'b1;
          if (count == 5'(SETTLE_CYCLES - 1)) begin
            state <= SEARCH;
            phase <= '0;
          end
          count <= count + 5'd1;
        end

        SEARCH: begin
          // phase 0 sets the bit, 1 to 4 settle, 5 strobes; the decision is taken on the edge ending 5
          if (phase == 3'd0) begin
            code[bit_index] <= 1'b1;
            phase <= phase + 3'd1;
          end else if (phase == 3'(BIT_SETTLE_CYCLES + 1)) begin
            // CMP is taken once per bit and needs no synchroniser. STROBE rose a whole period before this
            // edge, the comparator decides within a few nanoseconds and its latch holds CMP until the next
            // STROBE. A comparator still undecided here has an input far below one LSB, so this bit may go
            // either way and the code still ends within one LSB. Only this bit of the code depends on CMP.
            if (CMP) code[bit_index] <= 1'b0;
            strobe_q <= 1'b0;
            phase <= '0;
            if (bit_index == 3'd0) begin
              state  <= DONE;
              cal_q  <= 1'b0;
              busy_q <= 1'b0;
            end else begin
              bit_index <= bit_index - 3'd1;
            end
          end else begin
            strobe_q <= phase == 3'(BIT_SETTLE_CYCLES);
            phase <= phase + 3'd1;
          end
        end

        DONE: ;

        default: state <= DONE;
      endcase
    end
  end

  // The MSB starts set at mid-scale, so phase 0 of bit 5 leaves the code unchanged.
  assign TRIM   = code;
  assign CAL    = cal_q;
  assign STROBE = strobe_q;
  assign BUSY   = busy_q;

endmodule
