`timescale 1ns/1ps
// clkgate: the glitch-free output gate, as the cell (cells/clkgate) is wired: the enable retimed to
// the ring's clock so that each gck pulse is a whole high phase of ck or absent.
//
// Topology (the cell's schematic): en into two flip-flops clocked on the falling edge of ck, in
// series (the cell's metastability filter: a full period to resolve), then a latch transparent while
// ck is low and opaque while it is high (enl), and gck = ck AND enl (a NAND and an inverter). enl
// can only change while ck is low, so gck rises with ck and falls with ck. An enable that changes at
// a falling edge of ck is taken there or a period later (either is the cell's behaviour; in the
// cell, metastability settles within the period the second flip-flop gives it). Latency: the first
// whole pulse 1.5 to 2.5 periods after en rises, the last one ending 1 to 2 periods after it falls.
// Ideal here, and said so: no clock-to-output or gate delay (no block bench gives one; the cell's
// sheet says about 0.2 ns from ck's falling edge to enl), so the model's gate keeps a whole pulse
// whole by its retiming alone. The gate bench judges the transistor cell's pulses and the slip of
// its latch's clock phase (a latch delay after ck rises), which a delay-free model cannot show.
// Power-up: the cell's flip-flops start at any state; the model starts them cleared, as two falling
// edges of ck with en low clear them (the logic holds gate_en low from its reset until lock). An
// unknown en is taken as low (closed).
module clkgate (
  input  logic ck, en,
  output logic gck
);
  reg f1, f2, enl;
  initial begin f1 = 0; f2 = 0; enl = 0; end

  // the synchroniser: two flip-flops on ck's falling edge
  always @(negedge ck) begin
    f1 <= (en === 1'b1);
    f2 <= f1;
  end
  // the latch, transparent while ck is low
  always @(ck or f2) if (ck === 1'b0) enl = f2;
  // the AND of ck and the latched enable
  always @(ck or enl) gck = (ck === 1'b1) && enl;
endmodule
