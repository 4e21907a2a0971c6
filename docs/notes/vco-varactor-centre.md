# vco: varactor curve centred too high on ctl

**Seen.** With one pair of sg13_hv_nmos varactors whose gates sit on the tank (DC at vcc), the
local gain of the lowest band was 120, 245, 325 and 325 MHz/V over ctl = 0.2-0.4, 0.4-0.6, 0.6-0.8,
0.8-1.0 V: nearly flat at the bottom of the usable range and steep at the top (bench `vco`, typ).

**Cause.** The varactor's inversion threshold is crossed where vcc - ctl is about Vth, near
ctl = 0.7 to 0.9 V, and the tank swing spreads that step over about +-0.4 V; the lower half of the
0.2 to 1.0 V range sat in strong inversion.

**Fix.** The varactor is split in two equal sections: section A with its gates on the tank and section B
with its gates coupled through 60 fF of cap_cmim and biased at vg (vcc - 0.51 to 0.57 V over the corners, from the bias
string), so B's step lies at the bottom of the range and A's at the top. Local gain at typ is now
within a factor of about 1.5 inside a band.
