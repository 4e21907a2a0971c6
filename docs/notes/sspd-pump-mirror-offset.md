# pump: UP/DN offset from unmatched mirror drain voltages

**Seen.** In the first sspd_cp, the pump's charge per cycle crossed zero only at a held difference
sp - sn of about +0.1 V, not at zero. A DC run of the pump alone (out at 0.6 V, pul high, sp = sn)
gave UP - DN = +1.3 uA, with effective Gm about 15 uS; the bench gave phase errors of -2.0 ps and
then +4.6 ps at typical as the sampler changed, the offset being most of it.

**Cause.** Channel-length modulation in 0.3 um mirrors whose drains sat at different voltages: the
NMOS copy feeding the PMOS diode had 0.68 V across it against 0.42 V on its reference, the DN output
0.28 V, the PMOS output 0.36 V against 0.52 V. The UP path (two mirrors) gained about 25 % on the DN
path (one mirror).

**Fix.** Low-voltage cascode mirrors everywhere: the reference diodes are taken through cascodes
(XN1C, XN2C, XPUC) on the same bias as the output cascodes (vbn, vbp), so each mirror device sees its
reference's drain voltage. DC offset fell to 45 nA (1 mV at the input), and the sspd bench then put
the zero of the charge at a held difference within 20 mV of zero.
