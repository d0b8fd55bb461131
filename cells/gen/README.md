# Schematic generators

These scripts write xschem leaves from device lists; the listed `.sch` and `.sym` files are their
output. Edit the generator's lists, then rerun it from the repository root.

- `ring/`: `cells/ring_stage`, `cells/band_array` (ring oscillator stage and band current array): `python3 cells/gen/ring/gen.py`
- `buffers/`: `cells/isobuf`, `cells/ringbuf`, `cells/refbuf`, `cells/outbuf` (clock buffers): `python3 cells/gen/buffers/gen.py`
- `detector/`: `cells/pulser`, `cells/sampler` (sub-sampling phase detector): `python3 cells/gen/detector/gen.py`
- `dividers/`: `cells/div2`, `cells/divn`, `cells/clkgate` (divider chain and output clock gate): `python3 cells/gen/dividers/gen.py`
- `bias/`: `cells/bias`, `cells/vref`, `cells/vtsw` (current reference, tuning window, vctrl clamp): `python3 cells/gen/bias/gen.py`
- `pump/`: `cells/sscp` (sub-sampling charge pump): `python3 cells/gen/pump/gen.py`
- `helper_loop/`: `cells/pfd_dz`, `cells/fll_cp` (dead-zone PFD and charge pump of the frequency-locked loop): `python3 cells/gen/helper_loop/gen.py`
- `passives/`: `cells/hpf` (RC high-pass of the dual path; writes hpf.sch only, hpf.sym is hand-written): `python3 cells/gen/passives/gen.py`
