# pump: mirror mismatch sets the static phase error under mismatch

**Seen.** With the first full cell (pump pair 2u/0.2u), `signoff sim build/dev/sspd.toml sspd
--corner typ --samples 10 -j 1` gave a static phase error from -3.20 ps (sample 3, outside the
specification's 3 ps) to +2.62 ps (sample 7), about 1.7 ps rms, against -0.44 ps without mismatch.
The per-cycle tables (sspd_cycles.txt: phase error, charge, held sp - sn) showed that the sampler's
held zero moved little from sample to sample, while the held difference at which the pump's charge
is zero spread over about -25 to +50 mV: the pump, not the sampler.

**Cause.** Referred to the held difference, a relative mismatch e of the UP and DN mirrors gives an
offset of e x (standing current) / Gm. The 1u/0.3u mirror units run at moderate inversion (gm/Id
near 10 /V), so e is several per cent per mirror, and the UP path has two mirrors in series. The
effective Gm over the 300 ps pulse is also well under the DC Gm, because the mirrors settle slowly,
while the offset current does not need to settle.

**Fix (partial).** The input pair was widened from 2u/0.2u to 8u/0.2u (gm/Id up, the pair's own
mismatch down), and the hold switch widened from 6u to 9u to keep the typical error centred against
the larger gate. At typical the spread fell to -1.95 .. +2.53 ps, 1.3 ps rms, and at fast to
-2.11 .. +1.04 ps (0.95 ps rms): met. At slow it is -2.63 .. +6.03 ps (2.5 ps rms, samples 5 and 7
outside 3 ps): not met, because the effective Gm and the held slope are lowest there. Larger mirror devices cut e but slow the mirror nodes; more current
with proportionally wider devices cuts e at the same speed but raises Gm past its target. Neither was
done here; the slow corner under mismatch stays unmet.
