* band_array, behavioural: vsn stands for the ring's total current, in a scale where the behavioural
* ring runs at about v(vsn) GHz: a base, 40 MHz a band step (the dummy LSB cell one more step) and
* 150 MHz/V from vctrl. vsp mirrors it from vdd. en low: vsn = 0 (ring stopped).
.subckt band_array vctrl band4 band3 band2 band1 band0 dlsb en vsn vsp vdd vss
Bcode code vss V = 16*(v(band4)>0.9)+8*(v(band3)>0.9)+4*(v(band2)>0.9)+2*(v(band1)>0.9)+(v(band0)>0.9)+(v(dlsb)>0.9)
Bsn vsn vss V = (v(en)>0.9) ? 0.515 + 0.04*v(code) + 0.15*(v(vctrl)-0.6) : 0
Bsp vsp vss V = v(vdd)-v(vsn)
.ends band_array
