# bias: cutting the dividers' currents with series switches kicked ib_vco by 5 to 7 %

Seen: a first cut of the div_en gating put an hv PMOS switch in series with each of ib_d1..ib_d3,
their mirror devices on the shared vcc gate line vbp. In benches/bias.sp (typ, a div_en pulse low
from 6.2 to 6.6 us) ib_vco fell from 48.9 to 46.6 uA when div_en fell and rose to 52.2 uA when it
rose again, for tens of ns each time (schematic, `ngspice` on the bench with the corner's header,
the bench's i_den_step_pct window). At about 1 MHz per uA of ib_vco that is a 2 to 3 MHz jump of
the oscillator each time the dividers switch.

Cause: with the switch open, a mirror device's drain rises to vcc and the device leaves saturation:
its gate charge changes by about a third of W L Cox (some 0.1 pC for 5 units) and its Cgd sees the
0.45 V drain step. That charge, three outputs' worth, is drawn from or given to vbp, which is also
ib_vco's gate line; the switches' own gate swing (0 to vcc) adds to it through the drain nodes.

Fix (circuits/bias.spice): ib_d1..ib_d3 have a diode of their own (Mr1d, node vbpd, fed by MNyd
from the NMOS mirror through an hv cascode). div_en low pulls vbpd to vcc (Mdo), which turns the
three outputs off, and MNyd's 20 uA flows on through Mdo, so that the NMOS mirror's gate d (and so
vbp) sees no step: the cascode MNydc keeps MNyd's drain where it was. The bench now toggles
div_en at 8.6 and 9.0 us and prints i_den_step_pct (ib_vco's and ib_cp's largest move in the
0.4 us after each edge, about 0.2 %, the rest of the start-up drift), i_doff_ua and d_on_ns.

Run: `signoff sim signoff/nossclk.toml bias --corner typ --out build/signoff/bias-typ`
(i_den_step_pct, i_doff_ua, d_on_ns).
