# vco: amplitude falling with the bank code, and oversized bank steps

**Seen.** With a fixed tail current, the amplitude fell from 1.57 V (code 0, 10.7 GHz) to 1.00 V
(code 15, 9.3 GHz) at typ, and the step between bands 7 and 8 was 107 MHz against 83 to 87 MHz
for its neighbours, which left 20 % overlap there (bench `vco`, typ, full 16-band run). After the
amplitude was levelled, the steps at the bit-2 and bit-3 transitions were still 10 to 20 % larger
than the LSB steps, and the slow corner's least overlap was 10 %, then 25 %.

**Cause.** The coil's parallel resistance falls with frequency (Q of a series-R coil is proportional
to f) and the closed bank switches add loss, so the amplitude falls as the code rises; the oscillator
frequency also depends on amplitude (HBT and varactor capacitance), so every amplitude jump at a
major code transition added to that step. The smaller bits also lose a fixed share of their step to
parasitics that do not scale with the bit (pull resistors, wiring).

**Fix.** The tail has a fixed part (39 units of the mirror, 0.99 mA) and binary segments (1.5, 3, 6 and
12 units) switched in by b0..b3 through lv NMOS switches, so the amplitude stays within 0.76 to
0.88 V over the 16 bands at typ. Bits 0, 1 and 2 are 5 %, 2.5 % and 1.25 % larger than their binary
share (cap and switch). The varactor was sized after that so that the slow corner keeps more than
30 % overlap.
