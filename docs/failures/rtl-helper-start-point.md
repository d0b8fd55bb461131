# afc: the helper started from the far end of the band

Seen: the logic bench around the model at N = 12 (interim tt parameters): the search found band 0
(593 to 713 MHz) for 600 MHz and left vctrl at VH, 19 % above the target; the helper's pull-in and
its overshoot took the cold start to 7.5 us.

Cause: the final adjacent-band step is taken at VH, and the search released vctrl there whatever
the target's place in the band.

Fix: the races' lengths estimate how far the target lies from each end (a slow race at VL after k
periods: about (1 - lambda)/(k - 1); a fast one at VH: about lambda/k). When band m was itself found
slow at VL and the estimate puts the target nearer VL, or when dlsb was set, the search ends with
one more settle period at VL. The same case then locked in 4.2 us; a wrong estimate only leaves
the helper the longer pull it had before.
