# Model parameters at tt (block benches)

`params.txt` and `tuning.csv` as `python3 benches/blocks.py` wrote them at the typical corner (tt,
1.8 V, 27 C, schematic leaves, the band array of the merged vco work), run by
`signoff sim signoff/coreclk.toml blocks --corner tt -j 1` with a `blocks` bench entry (that command,
every leaf in `cell`) added to the configuration for that run only; code of commit 769b26b,
2026-12-19. Generated files: remake them with that command and copy them here; do not edit them by
hand. The tests read them (every key present, the tuning table by its rule).
