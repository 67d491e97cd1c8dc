// Loss-of-reference detector, clocked by the feedback divider.
`timescale 1ns / 1ps

module pll_lor_detect (
  input  logic fb_clk,
  input  logic fb_rst_n,
  input  logic ref_clk,
  input  logic rst_n,     // power-on reset, not synchronised
  input  logic ack,       // ref domain, held until lor falls
  output logic lor,       // fb domain
  output logic lor_next   // the value lor takes on the next fb edge
);

  logic flagged;          // third missed edge in a row

  // FEEDBACK PHASE
  // The phase stops while the flag's conditions hold. A Gray phase that ran on would come round to
  // the echo after eight edges and read as a reference edge.
  logic [2:0] phase;      // Gray

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) phase <= 3'b000;
    else if (!flagged)
      case (phase)
        3'b000:  phase <= 3'b001;
        3'b001:  phase <= 3'b011;
        3'b011:  phase <= 3'b010;
        3'b010:  phase <= 3'b110;
        3'b110:  phase <= 3'b111;
        3'b111:  phase <= 3'b101;
        3'b101:  phase <= 3'b100;
        default: phase <= 3'b000;
      endcase

  // ECHO ON THE REFERENCE'S FALLING EDGE
  // Every falling edge copies the feedback phase. An fb edge that finds the echo behind the phase
  // has had no falling edge since the fb edge before it.
  logic [2:0] echo;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) echo <= 3'b000;
    else        echo <= phase;

  // MISSED EDGES
  // The echo is used without a synchroniser so that the flag comes on the third missed fb edge,
  // not a cycle later. When locked it changes half a period away from the fb rising edge. The
  // phase flops may also sample it, but only one of them changes on an edge.
  logic missed, missed_once, missed_twice;
  logic ack_sync;

  assign missed  = (echo != phase);
  assign flagged = missed & missed_once & missed_twice;

  pll_sync ack_sync_i (.clk(fb_clk), .rst_n(fb_rst_n), .d(ack), .q(ack_sync));

  // The acknowledge clears the flag only on an fb edge that has seen a reference edge, so a
  // reference that stops again during the acknowledge keeps it set.
  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      missed_once  <= 1'b0;
      missed_twice <= 1'b0;
      lor          <= 1'b0;
    end else begin
      missed_once  <= missed;
      missed_twice <= missed_once;
      lor          <= flagged | lor & ~(ack_sync & ~missed);
    end

  assign lor_next = flagged | lor & ~(ack_sync & ~missed);

endmodule
