# afc: a search that spent a microsecond on one undecided race

Seen: in the directed bench, a target 0.5 % from f(20, VL) at N = 16: the race at code 20 stayed
undecided for its whole 48 periods (1 us), and a search took 2.1 to 2.4 us.

Cause: a race decides only on outcomes that no divider latency can bias, so a ring a fraction e
off its target needs about lambda/e (fast) or 1 + (1 - lambda)/e (slow) periods, and one that close
runs to the race's end. The binary steps after it went on testing codes a band step away, 15 to 20
periods each.

Fix: an undecided race at VL ends the binary steps (the target then lies closer to f(c, VL) than a
band step, so the search would end at m = c - 1 anyway); races at VL end after K_VL = 32 periods
(a window of -2.4 .. +2.0 %, inside a band step), the final step at VH keeps K_VH = 48 (-1.6 ..
+1.4 %). A sweep over targets across a band step at N = 10..16 then took 1.2 to 2.2 us a search,
with every target inside its band's window.
