#!/usr/bin/env python3
"""Generator of the provisional tuning.csv files beside it (they say so in README.md).

Usage: python3 make_tuning.py VCO_TABLE EXTRA OUT
  VCO_TABLE  the vco bench's vco_table.csv (code,dlsb,end,vctrl_v,f_mhz: every code at VL and VH
             with dlsb 0, at VL with dlsb 1)
  EXTRA      code,dlsb,vctrl_v,f_hz rows of the two extra sweeps of the vco bench's deck: every code
             with dlsb 0 at the middle of [VL, VH] and with dlsb 1 at VH
  OUT        tuning.csv in the interface's form: code,dlsb,vctrl_v,f_hz
"""
import csv
import sys


def main(table, extra, out):
    rows = []
    with open(table, newline="") as handle:
        for row in csv.DictReader(handle):
            rows.append((int(row["code"]), int(row["dlsb"]), float(row["vctrl_v"]), float(row["f_mhz"]) * 1e6))
    with open(extra, newline="") as handle:
        for row in csv.DictReader(handle):
            rows.append((int(row["code"]), int(row["dlsb"]), float(row["vctrl_v"]), float(row["f_hz"])))
    rows.sort()
    with open(out, "w", newline="") as handle:
        handle.write("code,dlsb,vctrl_v,f_hz\n")
        for code, dlsb, v, f in rows:
            handle.write(f"{code},{dlsb},{v:.4f},{f:.7g}\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
