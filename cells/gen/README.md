# Schematic generators

These scripts write xschem leaves from device lists; the listed `.sch` and `.sym` files are their
output. Edit the generator's lists, then rerun it from the repository root.

- `ring/`: `cells/ring_stage`, `cells/band_array` (ring oscillator stage and band current array): `python3 cells/gen/ring/gen.py`
- `buffers/`: `cells/isobuf`, `cells/ringbuf`, `cells/refbuf`, `cells/outbuf` (clock buffers): `python3 cells/gen/buffers/gen.py`
- `detector/`: `cells/pulser`, `cells/sampler` (sub-sampling phase detector): `python3 cells/gen/detector/gen.py`
- `dividers/`: `cells/div2`, `cells/divn`, `cells/clkgate` (divider chain and output clock gate): `python3 cells/gen/dividers/gen.py`
- `bias/`: `cells/bias`, `cells/vref`, `cells/vtsw` (current reference, tuning window, vctrl clamp): `python3 cells/gen/bias/gen.py`
