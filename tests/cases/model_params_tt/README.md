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

The ring's lag behind vctrl, `lag_delay` and `lag_tau`, and the capacitance on vctrl outside the loop
filter, `c_vctrl`, are keys that the model and the loop equations require, added after that run. This
set holds them as a later run of the block benches at tt measured them (`python3 benches/blocks.py`
with $SIGNOFF_HEADER and $SIGNOFF_NETLIST the model bench's at tt, schematic leaves and the drawn
isobuf, ring_stage and band_array extracted; the tree of commit 34f61ee with the lag and vctrl_load
decks and these keys, 2026-12-22): its lag deck (the ring at the 800 MHz band and vctrl of that run's
tuning table, band 15 at 0.8463 V, a held and a 20 mV stepped run: lag_delay 1.238 ns, lag_tau 2.527 ns,
their sum 3.765 ns, the step's gain 169.0 MHz/V) and its vctrl_load deck (the pins at 10 MHz: the ring
168.65 fF, each pump 21.29 fF, the helper's pump 1.42 fF, vtsw 33.10 fF, and core.spice's cw_vctrl
20 fF: c_vctrl 265.75 fF). That run's other figures belong to the ring of that tree (two cells a
position, two band array slices), not to the one of commit 9ff78ca that gave the rest of this set, and
are not copied here; the three keys are appended at the file's end under a comment that says so.

vtsw's search divider and the helper detector's dead-zone edge came after that: `t_vtsw` is replaced,
and `r_vtsw_lo`, `r_vtsw_hi`, `fll_gap_up` and `fll_gap_dn` (keys that the model requires now) are
appended at the file's end under a comment that says so. They come from a run of the block benches at
tt on the tree with the search divider in cells/vtsw and the helper edge deck (`signoff sim
signoff/coreclk.toml model --corner tt --samples 0`, the model bench, whose block benches wrote that
run's params.txt; 2026-12-22): t_vtsw 0.630 us (2.504 us with the earlier vtsw, the figure this file
held), r_vtsw_lo 1351.5 ohm, r_vtsw_hi 1323.16 ohm, fll_gap_up 0.143 ns and fll_gap_dn 0.136 ns. That
run's other figures are of the tree's ring and are not copied here; its dead zones (dz_up 1.51276 ns,
dz_dn 1.63039 ns) lie within 0.0011 ns of this file's, so the gaps, measured past that run's fitted dead
zones, stand beside this file's.

The ring enable's slow fall came after that: `t_stop`, a key that the model requires now (stopdly's fall
from the logic's ring_en to the ring's enable, with the ring's load), is appended at the file's end under a
comment that says so. It comes from a run of the block benches at tt on the tree with cells/stopdly in the
core and the ring stop deck (`signoff sim signoff/coreclk.toml model --corner tt --samples 0`, the model
bench; 2026-12-22): t_stop 11.56 ns, at band 6 and 0.8749 V of that run's tuning table (500 MHz). That
run's other figures are of the tree's ring and are not copied here; this file's t_ring is the earlier
run's, which counted from the ring's own enable (stopdly's rise, 0.8 ns at tt by hand, is not in it).
