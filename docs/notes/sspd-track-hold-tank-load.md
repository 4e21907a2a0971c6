# sampler: the tank saw a different load in track and in hold (the reference spur)

**Seen.** The loop's spur of -21.4 dBc at typ is a frequency modulation at fref from the sampler
(docs/notes/loop-reference-spur.md). The cell's own bench for it, benches/sspd_load.sp (ideal
10 GHz differential drive at the corner's amplitude, real reference buffer, pulser, lock comparator
and bias block), read the load on each tank node from the fundamental of the current each source
gives, over the half period in which the sampler holds and the half in which it tracks. With the
sampler as first landed, at typ: c_hold_ff = 16.14, c_track_ff = 21.49 (dc_ff = -5.34), which for
the 1.5 nH tank is a step of 79 MHz between the halves and spur_est_dbc = -21.9 dBc, next to the
loop's -21.4 dBc (schematic).

**Cause.** While the switch is closed the follower drives the coupling capacitor in series with the
hold node (switch junctions, the pump's input gate, the lock comparator, wiring, about 30 fF); while
it holds, the coupling capacitor ends on the open switch's junction only. The follower's input load
follows its output load (a source follower with a capacitive load isolates little at 10 GHz: about
a fifth of the change at fsp reached the tank), so the tank's capacitance stepped at fref. The
reference paper ("A Low Noise Sub-Sampling PLL in Which Divider Noise is Eliminated and PD/CP Noise
is Not Multiplied by N^2", Section V) names the same cause, insufficient isolation between the VCO
and the sampler, for its -46 dBc.

**Fix** (circuits/sampler.spice). A dummy hold path on each switch input: a switch of the main
switch's size (XSPD/XSND, gate clkx, closed while the sampler holds) into a replica of the hold
node (spd/snd): the main dummy switch's size with its gate at gnd (as XDP/XDN sit while the real
node tracks), a PMOS of the pump's input width (8u/0.13u, source, drain and bulk at vdd: about
the gate capacitance of the saturated 8u/0.2u input device) and a cap_cmim for the lock comparator
input and the rest, 2.4u x 2.4u. Its size was set with the bench: 1.8u gave dc_ff = -0.31 (typ),
2.1u -0.21, 2.6u +0.11. So the follower always drives one hold node. The cell's mean load on each
tank node rose from about 18.8 fF to about 22.3 fF, which lowers the oscillator by about 50 MHz at
a given ctl (the loop's presets).

**Still open.** The residual depends on how well the replica matches the real hold node once
drawn: at the coupling seen here, 1 fF of mismatch at the hold node is about 0.07 fF at the tank,
-58 dBc on its own; the drawn cell must lay sp and spd (and sn, snd) out alike. The loop's own
figure (ref_spur) is read from the loop bench, with the extracted cell.

**Run.** `signoff sim signoff/nossclk.toml sspd_load --corner typ` (the bench is asked for in
signoff/nossclk.toml; until it is there, any configuration that lists it with the cells sspd_cp,
bias, refbuf, pulser and lockcmp). Figures: docs/datasheet.md (generated).
