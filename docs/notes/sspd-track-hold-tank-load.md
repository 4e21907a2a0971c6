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
the gate capacitance of the saturated input device) and a cap_cmim for the lock comparator's input
and the rest. So the follower always drives one hold node. Its size is set with the bench at typ;
it has to be set again whenever the clocks or the hold node change: with 2.4u x 2.4u, right for the
first clock drivers, the faster hold-edge clocks of docs/notes/sspd-hold-edge-kick.md left the track
half 0.51 fF higher (spur_est_dbc = -42.3), and an open-loop run of the real oscillator and coil
with the cell clocked (benches/sspd_spur.sp, ctl held, nossclk_meas spur) read -40.7 dBc, against
-56.8 dBc with the sampler's clk tied low (always tracking; an edited copy of that deck, not in the tree). 3.1u left 0.29 fF; 3.8u x 3.8u leaves
0.06 fF (spur_est_dbc = -60.3 at typ). The cell's mean load on each tank node rose from about
18.8 fF to about 22.9 fF, which lowers the oscillator by about 60 MHz at a given ctl (the loop's
presets).

**Second cause: the edges' kicks.** With the load equal in both halves (3.8u: the clocked
oscillator's carrier, 9.9555 GHz, equals the always-tracking one), the open-loop real-tank run still
read -39.9 dBc at typ: the step of the load was no longer the main term. At each edge the main
switch and the dummy-path switch trade channel charge through fsp (XSP releases it as it opens,
XSPD takes it as it closes), but clkx came one small inverter after clkb, so fsp saw a charge
doublet at each edge, and the follower passed part of it to the tank. A four times stronger clkx
inverter (XKN/XKP 4u/8u) brought the run to -44.2 dBc at typ, but it closes XSPD before XSP has
fully opened: the replica's charge then reaches the held sample, and the static phase error moved
from -3.05 to +3.52 ps at typ (+4.47 ps at slow). The cell keeps 2u/4u: -42.9 dBc at typ
(`signoff sim signoff/nossclk.toml sspd_spur --corner typ`, schematic) and +2.10 ps of static
phase error at typ.

**Still open.** -42.9 dBc is not well under the specification's -40 dBc; the doublet's width (the
clkx inverter's delay) is what is left. A clkx that turns XSPD on exactly as XSP turns off, and no
earlier (for example clkx taken from clkd's inverter with its threshold set just below the
switch's), is the next step; not tried. The spur was read open loop at typ only. The load residual depends on how well the replica
matches the real hold node once drawn: the drawn cell must lay sp and spd (and sn, snd) out alike, their wiring included, and the
replica's capacitor is to be set again on the extracted cell with the same bench. The loop's own
figure (ref_spur) is read from the loop bench, with the extracted cell.

**Run.** `signoff sim signoff/nossclk.toml sspd_load --corner typ` and `signoff sim
signoff/nossclk.toml sspd_spur --corner typ` (both benches are asked for in signoff/nossclk.toml).
Figures: docs/datasheet.md (generated).

**The drawn cell's tank load, against the first estimate.** docs/interfaces.md gave block benches
10 fF a tank node for the sampler before the sampler had a circuit; the cell with its dummy hold
path loads each node with 22.9 fF on the schematic and 27.6 / 28.3 / 26.1 fF extracted (typ / slow
/ fast; docs/extracted-vs-schematic.md, `make compare-extracted` at commit e41269d), about 8.5 % of
the tank's 325 fF a node. Every bench on the tank simulates the extraction, the bands were
re-centred for it (docs/notes/vco-bank-recentred.md), and CI's clean-clone run of commit 575c2ff
meets band_low, band_high and band_overlap, the jitter (0.21 ps against 1.5) and ref_spur (-43.8 to
-44.8 dBc against -40) with it. So the 10 fF was a placeholder, not a budget the design missed:
docs/interfaces.md now says so, and the open row sampler_tank_load was removed.
