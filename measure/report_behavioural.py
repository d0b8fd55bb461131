"""Figures of the behavioural loop deck (make behavioural): reads FOLDER/loop.dat."""
import sys

from .signals import read_wrdata, MeasureError
from .loop_figures import WAVES, loop_figures


def main(folder):
    waves = read_wrdata(f"{folder}/loop.dat", WAVES)
    figures = loop_figures(waves, 1.8, 16, 50e6)
    for name in ("freq_err_ppm", "phase_pp_ps", "power_mw", "spur_dbc", "ring_mhz", "phase_offset_ps"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"behavioural loop: {error}")
