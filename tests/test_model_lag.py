"""Tests of the real-number model (Icarus) with the ring's vctrl-to-frequency lag and the capacitance on
vctrl beside the filter's C2, on known answers: the ring's phase after a vctrl step through a delay and
a pole (none before the delay, the equivalent lag their sum, the pole's shape after it), the filter's
voltage after a charge with c_pin beside C2, and the parameter file's new keys (missing or negative
fails). The benches are written by the tests into their own folders."""
import math
import os
import re
import unittest

from tests.test_model_blocks import CASES, MODEL, TUNING, build_and_run, table_rows

RING_TB = """`timescale 1ns/1ps
// vctrl held at +v0, stepped by +dv at 100 ns; the ring's phase printed every 0.25 ns from 99 to 140 ns
module ring_lag_tb;
  real vctrl, phase0, t0, freq, v0, dv, d_ns, tau_ns, lag_delay, lag_tau;
  reg tick = 0, en = 0;
  ring u (.vctrl(vctrl), .band(5'd11), .dlsb(1'b0), .ring_en(en), .t_ring(0.0), .ready(1'b1),
          .lag_delay(lag_delay), .lag_tau(lag_tau), .tick(tick), .phase0(phase0), .t0(t0), .freq(freq));
  always #0.05 tick = !tick;
  initial begin : run
    integer k;
    if (!$value$plusargs("v0=%g", v0)) $fatal(1, "no +v0");
    if (!$value$plusargs("dv=%g", dv)) $fatal(1, "no +dv");
    if (!$value$plusargs("delay_ns=%g", d_ns)) $fatal(1, "no +delay_ns");
    if (!$value$plusargs("tau_ns=%g", tau_ns)) $fatal(1, "no +tau_ns");
    lag_delay = d_ns * 1e-9; lag_tau = tau_ns * 1e-9;
    vctrl = v0;
    wait (u.loaded);
    #1 en = 1;
    #99 vctrl = v0 + dv;
  end
  initial begin : show
    integer k;
    #99;
    for (k = 0; k <= 164; k++) begin
      $display("p %.4f %.12e", $realtime, phase0 + freq * ($realtime * 1e-9 - t0));
      #0.25;
    end
    $display("done");
    $finish;
  end
endmodule
"""

LPF_TB = """`timescale 1ns/1ps
// 10 uA into the filter from 10 ns to 11 ns; vctrl printed just after 11 ns and at 3 us
module lpf_pin_tb;
  real i = 0.0, c_pin, vctrl, v1;
  reg tick = 0;
  lpf u (.i(i), .r1(16e3), .c1(18e-12), .c2(1.2e-12), .c_pin(c_pin), .leak_stby(0.0), .vdd(1.8), .hold(1'b0),
         .leak_on(1'b0), .target(0.0), .r_sw(1e3), .tick(tick), .vctrl(vctrl), .v1(v1));
  always #0.05 tick = !tick;
  initial begin
    if (!$value$plusargs("c_pin=%g", c_pin)) $fatal(1, "no +c_pin");
    #10 i = 10e-6;
    #1 i = 0.0;
    #0.001 $display("short %.12e", vctrl);   // the filter's update at 11 ns has run
    #2988.999;
    $display("long %.12e", vctrl);
    $display("done");
    $finish;
  end
endmodule
"""


def lag_shape(x, delay, tau):
    u = max(x - delay, 0.0)
    return u - tau * (1 - math.exp(-u / tau)) if tau > 0 else u


from tests.test_sweep_model import Folder  # noqa: E402  (a temporary folder a test, and files written in it)


class RingLag(Folder):
    V0, DV = 0.80, 0.02

    def advance(self, delay_ns, tau_ns):
        """{t (ns after the step): phase advance (cycles) over a ring held at V0}, and the slope of band 11
        at V0 (Hz/V, its table segment)."""
        tb = self.write("ring_lag_tb.sv", RING_TB)
        code, out = build_and_run(self.dir, "ring_lag_tb", [tb, os.path.join(MODEL, "ring.sv")],
                                  f"+tuning={TUNING}", f"+v0={self.V0}", f"+dv={self.DV}",
                                  f"+delay_ns={delay_ns}", f"+tau_ns={tau_ns}")
        self.assertEqual(code, 0, out)
        self.assertIn("done", out)
        rows = dict((float(t), float(p)) for t, p in re.findall(r"^p (\S+) (\S+)$", out, re.M))
        points = table_rows(TUNING)[(11, 0)]
        (va, fa), (vb, fb) = next(((a, b) for a, b in zip(points, points[1:]) if a[0] <= self.V0 <= b[0]))
        f0 = fa + (self.V0 - va) / (vb - va) * (fb - fa)
        base = rows[99.0]
        return {t - 100.0: p - base - f0 * (t - 99.0) * 1e-9 for t, p in rows.items()}, (fb - fa) / (vb - va)

    def test_a_delay_and_a_pole(self):
        advance, kvco = self.advance(1.2, 2.6)
        step = kvco * self.DV
        # nothing before the delay: the transport delay holds the old vctrl
        for t in (-0.5, 0.0, 0.5, 1.0):
            self.assertAlmostEqual(advance[t], 0.0, delta=1e-9, msg=t)
        # long after it, the phase lost against an instant step is the delay and the pole (and half a
        # tick of the solver, 25 ps)
        lag = [t * 1e-9 - advance[t] / step for t in (36.0, 38.0, 40.0)]
        for x in lag:
            self.assertAlmostEqual(x * 1e9, 3.8 + 0.025, delta=0.01)
        # one pole time constant after the delay: lag_shape's tau / e
        want = step * lag_shape(3.8e-9, 1.2e-9, 2.6e-9)
        self.assertAlmostEqual(advance[3.75] / want, 1, delta=0.05)

    def test_no_lag_follows_at_once(self):
        advance, kvco = self.advance(0.0, 0.0)
        for t in (10.0, 20.0, 40.0):
            self.assertAlmostEqual((t * 1e-9 - advance[t] / (kvco * self.DV)) * 1e9, 0.0, delta=0.06, msg=t)

    def test_delay_and_pole_not_swapped(self):
        one, _ = self.advance(1.2, 2.6)
        two, _ = self.advance(2.6, 1.2)
        self.assertEqual(one[2.0] > 0, True)
        self.assertAlmostEqual(two[2.0], 0.0, delta=1e-9)
        self.assertAlmostEqual(one[40.0] / two[40.0], 1, delta=0.002)


class FilterPin(Folder):
    def vctrl(self, c_pin):
        tb = self.write("lpf_pin_tb.sv", LPF_TB)
        code, out = build_and_run(self.dir, "lpf_pin_tb", [tb, os.path.join(MODEL, "lpf.sv")], f"+c_pin={c_pin}")
        self.assertEqual(code, 0, out)
        return (float(re.search(r"^short (\S+)$", out, re.M).group(1)),
                float(re.search(r"^long (\S+)$", out, re.M).group(1)))

    def test_the_pin_is_capacitance_beside_c2(self):
        q = 10e-6 * 1e-9
        for c_pin in (0.0, 0.26e-12, 1.2e-12):
            short, long = self.vctrl(c_pin)
            c2, c1, r1 = 1.2e-12 + c_pin, 18e-12, 16e3
            ct = c1 + c2
            tau = r1 * c1 * c2 / ct
            d = 10e-6 * tau / c2 * (1 - math.exp(-1e-9 / tau))
            self.assertAlmostEqual(short / ((q + c1 * d) / ct), 1, delta=1e-6, msg=c_pin)
            self.assertAlmostEqual(long / (q / ct), 1, delta=1e-4, msg=c_pin)
        # a pin as large as C2 nearly halves the step that the charge gives at once
        self.assertLess(self.vctrl(1.2e-12)[0] / self.vctrl(0.0)[0], 0.6)


class NewKeys(Folder):
    TB = ("`timescale 1ns/1ps\nmodule params_tb;\n  wire ready;\n  model_params p (.ready(ready));\n"
          "  initial begin wait (ready); $display(\"lag %g %g %g\", p.lag_delay, p.lag_tau, p.c_vctrl);"
          " $display(\"done\"); $finish; end\nendmodule\n")

    def run_params(self, text):
        path = self.write("params.txt", text)
        tb = self.write("params_tb.sv", self.TB)
        return build_and_run(self.dir, "params_tb", [tb, os.path.join(MODEL, "model_params.sv")], f"+params={path}")

    def committed(self):
        with open(os.path.join(CASES, "model_params_tt", "params.txt")) as handle:
            return handle.read()

    def test_read(self):
        code, out = self.run_params(self.committed())
        self.assertEqual(code, 0, out)
        got = [float(x) for x in re.search(r"^lag (\S+) (\S+) (\S+)$", out, re.M).groups()]
        self.assertEqual(got, [1.238e-09, 2.527e-09, 2.65748e-13])

    def test_missing_or_negative_fails(self):
        text = self.committed()
        for key in ("lag_delay", "lag_tau", "c_vctrl"):
            code, out = self.run_params(re.sub(rf"^{key} .*\n", "", text, flags=re.M))
            self.assertNotEqual(code, 0, out)
            self.assertIn(f"missing key {key}", out)
            code, out = self.run_params(re.sub(rf"^{key} (\S+)", rf"{key} -\1", text, flags=re.M))
            self.assertNotEqual(code, 0, out)
            self.assertNotIn("done", out)
            code, out = self.run_params(re.sub(rf"^{key} (\S+)", rf"{key} 1e-9x", text, flags=re.M))
            self.assertNotEqual(code, 0, out)


if __name__ == "__main__":
    unittest.main()
