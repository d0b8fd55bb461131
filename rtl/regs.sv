`timescale 1ns/1ps
// regs: the register block. Two address bits, eight data bits, written on a rising ref edge with
// reg_cs & reg_we; read data combinational from the address while reg_cs is high, else 0.
//   addr 0 CTRL    [1:0] nsel (0: N = 10, 1: 12, 2: 14, 3: 16; reset 3), [3:2] pw, the pulser's
//                  pulse-width code (pw1 pw0: the pump window 10/16, 12/16, 14/16, 16/16 of its
//                  longest; reset 3), [4] band_ovr (reset 0), [5] recal: writing 1 restarts the
//                  calibration (reads 0), [6] pw_keep (reads 0). A write with pw_keep = 0 sets pw
//                  to the written nsel, so that the pump window scales with N and cancels the
//                  detector's gain, which goes as 1/f (the loop's bandwidth then holds over N);
//                  with pw_keep = 1 it takes bits [3:2] as written (a trim of the loop's gain).
//                  Writing a new nsel also restarts the calibration. [7] ssc_en: asks for the
//                  spread-spectrum mode (rtl/ssc.sv; reset 0), read back.
//                  With band_ovr set, a restart (recal, or a new nsel) skips the band search and
//                  starts the helper from the override band.
//   addr 1 BAND    write: [4:0] override band code, [5] override dlsb (used while band_ovr = 1);
//                  read: the band code in use [4:0], dlsb [5], [6] ssc_cal (the DTC gain's calibration
//                  has converged), [7] ssc_on (the spread profile runs).
//   addr 2 STATUS  read only: [0] lock, [1] lor, [2] afc_err, [3] search busy, [7:4] sequencer
//                  state (docs/logic.md lists the codes).
//   addr 3 LOCKCFG [5:0] lock count in reference periods (reset LOCK_DEFAULT), read back; read [7]
//                  ssc_err (the DTC's gain outside its window: the mode stopped; cleared with ssc_en).
// The spread-spectrum mode's status bits: STATUS is full (state, busy, afc_err, lor, lock), so they
// go where a read has free bits: ssc_on and ssc_cal beside the band code in use (BAND's read, which
// already reports the loop's codes in use: the DTC's code is the mode's), ssc_err in LOCKCFG's free
// read bit [7] (a configuration error of the mode, as LOCKCFG is the lock's configuration). CTRL[7]
// reads back ssc_en. In integer mode all three read 0, so every read is as before.
// restart is a one-period pulse on the ref edge after the write; ovr_wr likewise for a write that sets
// or changes the band override (CTRL setting band_ovr where it was clear, or BAND while band_ovr is
// set): with restart, it stops the spread-spectrum mode first.
module regs #(
  parameter logic [5:0] LOCK_DEFAULT = 6'd16
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       reg_cs,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic [4:0] band_use,
  input  logic       dlsb_use,
  input  logic       lock,
  input  logic       lor,
  input  logic       afc_err,
  input  logic       busy,
  input  logic [3:0] state,
  input  logic       ssc_on,
  input  logic       ssc_cal,
  input  logic       ssc_err,
  output logic [1:0] nsel,
  output logic [1:0] pw,
  output logic       band_ovr,
  output logic [4:0] ovr_band,
  output logic       ovr_dlsb,
  output logic [5:0] lockcnt,
  output logic       restart,
  output logic       ovr_wr,
  output logic       ssc_en,
  output logic [7:0] rdata
);
  logic wr;
  assign wr = reg_cs & reg_we;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      nsel     <= 2'd3;
      pw       <= 2'd3;
      band_ovr <= 1'b0;
      ovr_band <= 5'd0;
      ovr_dlsb <= 1'b0;
      lockcnt  <= LOCK_DEFAULT;
      restart  <= 1'b0;
      ovr_wr   <= 1'b0;
      ssc_en   <= 1'b0;
    end else begin
      restart <= 1'b0;
      ovr_wr  <= 1'b0;
      if (wr) begin
        case (reg_addr)
          2'd0: begin
            nsel     <= reg_wdata[1:0];
            pw       <= reg_wdata[6] ? reg_wdata[3:2] : reg_wdata[1:0];
            band_ovr <= reg_wdata[4];
            restart  <= reg_wdata[5] | (reg_wdata[1:0] != nsel);
            // an override write only where this write sets band_ovr: a CTRL write that keeps an
            // override already set (clearing ssc_en, say) changes no band, and the profile returns
            // along its slope (a write with band_ovr kept had stopped it at once: seed 48 of the sweep)
            ovr_wr   <= reg_wdata[4] & ~band_ovr;
            ssc_en   <= reg_wdata[7];
          end
          2'd1: begin
            ovr_band <= reg_wdata[4:0];
            ovr_dlsb <= reg_wdata[5];
            ovr_wr   <= band_ovr;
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
        2'd0: rdata = {ssc_en, 2'b00, band_ovr, pw, nsel};
        2'd1: rdata = {ssc_on, ssc_cal, dlsb_use, band_use};
        2'd2: rdata = {state, busy, afc_err, lor, lock};
        2'd3: rdata = {ssc_err, 1'b0, lockcnt};
        default: rdata = 8'h00;
      endcase
  end
endmodule
