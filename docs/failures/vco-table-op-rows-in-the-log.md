# vco bench: ngspice's notes inside the operating-point rows of the log

Seen: the first run of the vco bench's tuning table at tt, -40 C (`signoff sim signoff/coreclk.toml
vco --corner tt --samples 0 -j 1`, working tree on top of commit 62d566d, 2026-12-20) stopped with
"row (17, 0, 'vh'): the line after it is not v(xring.vsn) = NUMBER: 'v(xring.vsn) =
8.5798088Note: Starting dynamic gmin stepping'". The same deck at 125 C had read through.

Cause: the operating-point deck printed its rows (`echo` and `print`) into ngspice's output, which
the runner writes to the log together with ngspice's own notes; the operating point of the next row
needed gmin stepping, and its note came out in the middle of the previous row's value line. The
reader failed on the garbled line, as it should: a row read from it would have been a wrong number.

Fix: the deck writes its rows to a file of their own (`print ... >> DATAFILE`, `echo ... >>
DATAFILE`), which no note reaches, and the reader reads that file. A test case with such a note in
a value line still fails (tests/test_vco_table.py).
