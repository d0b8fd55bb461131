# Model parameters at tt (block benches)

`params.txt` and `tuning.csv` as `python3 benches/blocks.py` wrote them at the typical corner (tt,
1.8 V, 27 C, schematic leaves), run by `signoff sim CONFIG blocks --corner tt --samples 0 -j 1`, where
CONFIG included signoff/coreclk.toml and added a `blocks` bench entry (the command above, every leaf
in `cell`) for that run only; code of commit 9ff78ca, 2026-12-19. Generated files: remake them with
that command and copy them here; do not edit them by hand. The logic bench (benches/logic.py) and the
model's tests run on this set.
