# div2_cml: the third divider ran at its own frequency (weak clock between cells)

**Seen.** First cut of the cell (coupling caps 61 fF, loads about 780 ohm, tails 0.4 mA, clock
switches 10 um): at the slow corner (ss, 1.425 V, 125 C, 10.2 GHz in) the first two cells divided,
but the third counted 23 rising output crossings in the 6 ns window against 15 of its input
(f3_ghz = 3.86 against 1.275, div_ok = 0), in `signoff sim signoff/nossclk.toml div2_cml
--corner slow`, run folder build/signoff/div2_cml.sim.div2_cml/spec/div2_cml/slow/ (that folder now holds
the fixed design's run).

**Cause.** The second and third cells are clocked by the previous cell's followers, not by the tank.
Their clock gates saw 160 mV peak to peak a side (the 220 mV output swing times a 0.73 coupling
ratio), too little for the MOS clock pair (about 0.15 V overdrive at balance) to steer the tail
fully. Near the balanced point of the slow 2.5 GHz sinusoid both latches were transparent, and the
master-slave loop ran at its self-oscillation frequency (about 3.9 GHz at that corner).

**Fix.** A larger latch swing (loads about 0.9 kohm, tails about 0.45 mA: 0.35 to 0.4 V) and a
larger coupling ratio (121 fF caps, about 0.87). The switches were then cut to 6 um to keep the
tank load under 20 fF (see div2_cml-tank-load.md). After the fix every corner divides, with the
second and third cells' swings 285 to 345 mV, and 10 mismatch samples divide at each of typ, slow and fast.
