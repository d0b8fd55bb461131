`timescale 1ns/1ps
// regs: the register block. Two address bits, eight data bits, written on a rising ref edge with
// reg_cs & reg_we; read data combinational from the address while reg_cs is high, else 0.
//   addr 0 CTRL    [1:0] nsel (0: N = 10, 1: 12, 2: 14, 3: 16; reset 3), [3:2] pw, the pulser's
//                  pulse-width code (reset 1), [4] band_ovr (reset 0), [5] recal: writing 1
//                  restarts the calibration (reads 0). Writing a new nsel also restarts it.
//                  With band_ovr set, a restart (recal, or a new nsel) skips the band search and
//                  starts the helper from the override band.
//   addr 1 BAND    write: [4:0] override band code, [5] override dlsb (used while band_ovr = 1);
//                  read: the band code in use [4:0], dlsb [5].
//   addr 2 STATUS  read only: [0] lock, [1] lor, [2] afc_err, [3] search busy, [7:4] sequencer
//                  state (docs/logic.md lists the codes).
//   addr 3 LOCKCFG [5:0] lock count in reference periods (reset LOCK_DEFAULT), read back.
// restart is a one-period pulse on the ref edge after the write.
module regs #(
  parameter logic [5:0] LOCK_DEFAULT = 6'd16
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       reg_cs,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] reg_wdata,        // bits 7:6 are written nowhere
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic [4:0] band_use,
  input  logic       dlsb_use,
  input  logic       lock,
  input  logic       lor,
  input  logic       afc_err,
  input  logic       busy,
  input  logic [3:0] state,
  output logic [1:0] nsel,
  output logic [1:0] pw,
  output logic       band_ovr,
  output logic [4:0] ovr_band,
  output logic       ovr_dlsb,
  output logic [5:0] lockcnt,
  output logic       restart,
  output logic [7:0] rdata
);
  logic wr;
  assign wr = reg_cs & reg_we;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      nsel     <= 2'd3;
      pw       <= 2'd1;
      band_ovr <= 1'b0;
      ovr_band <= 5'd0;
      ovr_dlsb <= 1'b0;
      lockcnt  <= LOCK_DEFAULT;
      restart  <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (wr) begin
        case (reg_addr)
          2'd0: begin
            nsel     <= reg_wdata[1:0];
            pw       <= reg_wdata[3:2];
            band_ovr <= reg_wdata[4];
            restart  <= reg_wdata[5] | (reg_wdata[1:0] != nsel);
          end
          2'd1: begin
            ovr_band <= reg_wdata[4:0];
            ovr_dlsb <= reg_wdata[5];
          end
          2'd3: lockcnt <= reg_wdata[5:0];
          default: ;
        endcase
      end
    end

  always_comb begin
    rdata = 8'h00;
    if (reg_cs)
      case (reg_addr)
        2'd0: rdata = {3'b000, band_ovr, pw, nsel};
        2'd1: rdata = {2'b00, dlsb_use, band_use};
        2'd2: rdata = {state, busy, afc_err, lor, lock};
        2'd3: rdata = {2'b00, lockcnt};
        default: rdata = 8'h00;
      endcase
  end
endmodule
