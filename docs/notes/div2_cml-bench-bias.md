# div2_cml: the bench fed the cells 10 % less current than the bias block gives

Seen: benches/div2_cml.sp fed each cell from a 50 uA source with a 100 kohm shunt to ground, which
at the ib pin's 0.52 to 0.58 V left about 44.8 uA in the cell, and it printed off_ib_uw, the power
of ib with the cells off, as a constant (3 x 50 uA x vcc) rather than from the run. Its header
figures (typ: swing1 379 mV, cm1 0.534 V, 4.80 mW for three cells, latch Vbc at most 0.39 V) were
those of under-biased cells.

Cause: the shunt stood for the mirror's output resistance, but the bias block's vcc outputs are
about 1.4 Mohm (and were tens of Mohm with their cascodes), so the shunt took 5 uA that the real
block never takes away.

Fix (benches/div2_cml.sp, benches/div2_cml_post.sh): every cell's ib comes from a real bias block
(circuits/bias.spice) on its own vcc source, through a 0 V ammeter; chain D is the IP's chain in
lock (first cell on, the next two off with div_en low), and its power and ib are measured. The
frequencies, division checks and powers come from nossclk_meas (freq, mean) in the post script;
the stage loops replaced the copied blocks (422 lines to about 180). With the real 50 uA the
cells swing 10 % more: typ swing1 422 mV, cm1 0.508 V, 5.30 mW for three cells, latch Vbc 0.433 V
(slow 0.397 V at 125 C, fast 0.441 V at -40 C; with a 1.18 V peak tank at fast 0.482 V, where the
cold junction is still far from conduction).

Run: `signoff sim benches/dev/creep.toml div2_post --corner typ --out build/signoff/div2-typ`
(and --corner slow, fast; --at atank=0.59 for the large tank).
