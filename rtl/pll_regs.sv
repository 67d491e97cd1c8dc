// Register block on the reference clock.
`timescale 1ns / 1ps

module pll_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wr,
  input  logic [1:0] addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] wdata,          // bits 7:5 are not used
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0] rdata,
  input  logic       lock,
  input  logic       lor,
  input  logic       cal_fail,
  input  logic [3:0] band,
  input  logic       spreading,
  output logic       start,
  output logic       out_en,
  output logic       spread,
  output logic [3:0] p_set,
  output logic       s_set,
  output logic       override_en,
  output logic [3:0] override_band,
  output logic       restart       // one cycle after a write of the divider or the band override
);

  localparam logic [1:0] CONTROL  = 2'd0;
  localparam logic [1:0] DIVIDER  = 2'd1;
  localparam logic [1:0] STATUS   = 2'd2;
  localparam logic [1:0] OVERRIDE = 2'd3;

  localparam logic [3:0] P_MIN = 4'd5;
  localparam logic [3:0] P_MAX = 4'd9;

  // WRITES
  // P is clamped to the range that the program counter supports.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start         <= 1'b1;
      out_en        <= 1'b1;
      spread        <= 1'b0;
      p_set         <= 4'd8;
      s_set         <= 1'b0;
      override_en   <= 1'b0;
      override_band <= 4'd0;
      restart       <= 1'b0;
    end else begin
      restart <= wr && (addr == DIVIDER || addr == OVERRIDE);
      if (wr)
        case (addr)
          CONTROL: begin
            start  <= wdata[0];
            out_en <= wdata[1];
            spread <= wdata[2];
          end
          DIVIDER: begin
            p_set <= wdata[3:0] < P_MIN ? P_MIN : wdata[3:0] > P_MAX ? P_MAX : wdata[3:0];
            s_set <= wdata[4];
          end
          OVERRIDE: begin
            override_en   <= wdata[4];
            override_band <= wdata[3:0];
          end
          default: ;
        endcase
    end

  // READS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else
      case (addr)
        CONTROL:  rdata <= {5'b0, spread, out_en, start};
        DIVIDER:  rdata <= {3'b0, s_set, p_set};
        STATUS:   rdata <= {band, spreading, cal_fail, lor, lock};
        default:  rdata <= {3'b0, override_en, override_band};
      endcase

endmodule
