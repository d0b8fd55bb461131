# Model parameters at tt (block benches)

`params.txt` and `tuning.csv` as `python3 benches/blocks.py` wrote them at the typical corner (tt,
1.8 V, 27 C, schematic leaves), run by `signoff sim signoff/coreclk.toml blocks --corner tt -j 1` with
a `blocks` bench entry (the command above, every leaf in `cell`) added to the configuration for that
run only; code of commit d9681b0, 2026-12-19. Generated files: remake them with that command and copy
them here; do not edit them by hand. The ring reaches no lower than 593 MHz at tt, so the `det_*_500`
figures were measured there (`det_f_500`), as the file's note says.
