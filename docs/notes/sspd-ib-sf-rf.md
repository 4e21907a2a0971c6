# sampler: the tank's swing reached the bias block's diode node through ib_sf

**Seen.** In the whole top at typ the bias block's ib_sf node (the sampler's input diode XMB) sat
8 mV above its level in the bias bench, from RF (reported from the bias block's runs of the analog
top; the sampler's own benches had fed ib_sf from an ideal source).

**Cause.** The followers' sinks XMSP/XMSN had their gates on the diode node itself. Their drains (the
follower outputs fp/fn) swing at the oscillator's frequency and, at the slow corner, clip at the
bottom; the sinks' gate-drain capacitance (16 units) couples that onto the shared gate node, where
the differential parts cancel but the common-mode parts (the second harmonic and the clipping) are
rectified by the diode.

**Fix** (circuits/sampler.spice). An RC between the diode and the sinks' gates: rppd 0.5u x 38u
(about 20 kohm) from ib to ibf, cap_cmim 5u x 5u (38 fF) from ibf to gnd; with the sinks' 65 fF of
gate, a pole near 75 MHz, 40 dB down at 10 GHz. No DC current flows in the resistor, so the sinks'
current and headroom do not change.

**Still open.** The fix was not measured here: the bias block's run of the analog top shows the
ib_sf level with the cell in place.

**Run.** The whole top at typ, as the bias block runs it; the cell's own bench is
`signoff sim signoff/nossclk.toml sspd --corner typ`.
