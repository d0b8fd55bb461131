# Model parameters at tt (block benches)

`params.txt` and `tuning.csv` as `python3 benches/blocks.py` wrote them at the typical corner (tt,
1.8 V, 27 C, schematic leaves), run by `signoff sim CONFIG blocks --corner tt --samples 0 -j 1`, where
CONFIG included signoff/coreclk.toml and added a `blocks` bench entry (the command above, every leaf
in `cell`) for that run only; code of commit 9ff78ca, 2026-12-19. Generated files: remake them with
that command and copy them here; do not edit them by hand. The logic bench (benches/logic.py) and the
model's tests run on this set.

The helper's up and down figures, `dz_up`, `dz_dn`, `i_fll_up` and `i_fll_dn`, are keys of the parameter
file that the model requires (it takes the pfd_dz dead zones and the fll_cp currents up and down apart).
This set holds them as that run of the block benches measured and wrote them (the pumps deck, among the
keys after kvco_800 that were extra then): they are not copies of `dz` and `i_fll`, which are their means
(1.51255 and 1.62929 ns against dz = 1.57092 ns; 37.9344 and 39.7631 uA against i_fll = 38.8487 uA).
The file's comment line that calls the keys after kvco_800 extra is that run's; a run of the current
benches writes the four among the required keys.
