# sampler and pump: the pulse comes before the pump has left the track half

**Seen.** The cell as it stands (69 devices; schematic) reads phase_err_ps = +0.05 at typ, +2.34
at slow and -5.43 at fast in the sspd bench without mismatch, and 5 of its 10 fast mismatch
samples give no zero in the slide. Its charge per cycle rises with the held difference at about a
fifth of the pump's DC gain times the pulse (0.011 to 0.04 fC/mV), so every charge that does not
scale with the held difference (the hold edge's common-mode dip, the steering's change-over, a
mirror's offset) is divided by a small slope (docs/notes/sspd-fast-corner-split.md).

**Cause.** While the sampler tracks, the hold nodes follow the tank's 10 GHz swing (some tenths of a
volt), so the pump's pair switches from side to side and its mirror nodes sit at the swing's mean.
At the hold edge they have to move to the held difference's currents: the pump alone (ideal 10 mV
step on sp and sn, pul held high, out at 0.6 V; a development deck of circuits/pump.spice) reaches
half of its step after 581 ps at typ, 865 ps at slow and 371 ps at fast, and its UP path (two
mirrors) is three times slower than DN (one mirror). The pulse begins about 50 ps after the hold
edge and lasts 214 to 414 ps at code 8, so most of its charge comes from currents still on their
way from the track half.

**What was tried** (none kept). Copies of the sspd bench's deck as signoff writes it, or `signoff
sim signoff/nossclk.toml sspd --corner C --samples 0` on a worktree holding the candidate; one
corner a run, all on the schematic without mismatch; figures phase_err_ps at typ / slow / fast; "sampler part" is the phase at which the
held difference is zero, from the bench's table sspd_cycles.txt.

| candidate | change | typ | slow | fast | slope near the zero, fC/ps |
|---|---|---|---|---|---|
| as it stands | | +0.05 | +2.34 | -5.43 | |
| p1 | UP a fixed 50 uA (5 tail units from pb, cascoded), DN 10 units from d2: one mirror from the held difference to out | +2.95 | +8.16 | -3.69 | |
| p2 | p1, follower tails 40 uA, 150 fF on vbn and vbp | +7.40 | no zero | -2.33 | |
| o2 | the pump as it stands, follower tails 40 uA (XOT1, XOT2 4 units), 150 fF on vbn and vbp | +1.91 | +3.59 | -5.25 | |
| o2, delay 500 ps | o2, the pulser fed a copy of clk 500 ps late (ideal lossless line) | +0.02 | +3.04 | -3.44 | 0.72 / 0.51 / 1.15 |
| p2, delay 500 ps | | +1.19 | +6.71 | -2.63 | 0.98 / 0.47 / 1.66 |
| c1 | o2 and the sampler of candidate s8 (switch-input bleed 5 kohm, clk inverter XIN 20u, XIP 0.75u) | +1.81 | +0.40 | +1.36 | |
| c1, delay 300 ps | | +0.18 | +0.55 | -1.51 | 0.62 / 0.48 / 0.85 |
| c1, delay 500 ps | | -0.02 | +0.71 | -1.52 | 0.77 / 0.52 / 1.02 |
| c2 | c1 with a start delay in the pulser itself (refd, below) | +0.74 | +1.55 | -0.93 | 0.71 / 0.56 / 0.84 |
| c3 | c2 with the bleed back at 20 kohm (o2, the delay, XIN 20u, XIP 0.75u) | +0.04 | +0.13 | -1.34 | 0.83 / 0.58 / 0.97 |
| c4 | c2 with the clk inverter back at XIN 16u, XIP 1.5u | +1.66 | +4.39 | -1.21 | |
| c5 | c3 with the clk inverter back (o2, the delay, the sampler as it stands) | +0.80 | +3.88 | -3.29 | |
| c7 | c3 with XIP 1.1u | +0.35 | +2.19 | -1.19 | |
| c8 | c3 with a second pull-up on clkb that acts only while clkb is low (XIP2 3u, gate clk, in series with XIPS 3u, gate and drain on clkb) | -1.49 | +0.45 | -0.76 | |

The pulser's start delay of c2 to c7: refd, the reference that the pulse logic sees, a second
starved inverter on the pulser's local reference (4 mirror units, 28 uA, into 5.2 fF and the gates)
and an inverter; it rises 0.33 / 0.43 / 0.58 ns after ref at fast / typ / slow (the pulser bench's
start_ps at code 8) and falls about 20 ps after it; the pulse at code 15 still ends 162 ps before
ref falls at slow (gap_ps), tau at code 8 is 299 / 427 / 212 ps (295 / 414 / 214 without it), and
ref's load falls from 14 to 1.4 fF (ref_cin_ff).

- p1's UP source did not hold its current: with the dummy node off ctl by up to 0.4 V outside the
  pulse, its cascode's drain and the cascode bias vbp (fed 10 uA through a long diode) moved 0.2 V
  at each change-over (vbp 0.09 to 0.33 V within one pulse at fast), and UP read 61 to 160 uA
  through the pulse for a 50 uA source. Its DN answered the hold edge's common-mode dip with no UP
  to cancel it: at slow the charge at zero held difference was -2.6 fC.
- With the pulse late the slope near the zero is 2.5 to 3 times what it was, close to the DC Gm
  times the pulse (c2 at typ: 0.059 fC/mV against Gm 190 uS x 299 ps = 0.057 fC/mV), and kss is
  more alike over the corners: c3 4.03 / 2.71 / 4.35 uA/rad, against 2.26 / 2.36 / 7.26 (the fast
  figure then mostly the dummy node's runaway).
- What the late pulse leaves is mostly the sampler's part, which moves with the corner: -1.48 /
  +1.62 / -4.05 ps with the sampler as it stands (o2, delay 500 ps), -1.99 / -1.02 / -3.05 ps with
  s8's clk inverter (c3). In c3 the pump's charge at zero held difference is -1.66 / -0.67 / -1.65
  fC, about +2.0 / +1.2 / +1.7 ps at its slope.
- s8's weak clk-inverter PMOS disturbs the tank. The block runs (`signoff sim signoff/nossclk.toml
  blocks --corner C`) of c2 and c3 failed at slow (band 0's tuning curve not rising) and at fast
  (pn_vco_dbc_hz at 10 kHz -39 and -38 dBc/Hz, read from the impulse-sensitivity run, outside the
  script's bounds). Their tune runs scatter about their fits: band 0's per-cycle frequency 9.96 /
  8.67 / 6.01 MHz rms at typ / slow / fast in c3, against 3.98 / 3.27 / 1.14 MHz for the cell as it
  stands, and 3.97 MHz at typ in c5, where only the inverter is back. With XIP 1.1u (c7) band 0
  scatters 5.68 MHz at slow and 3.57 MHz at fast. c8 gives clkb its strong pull-up back at the
  start of track and keeps the weak one at the hold edge, and band 0 still scatters 5.78 MHz at
  fast, with pn_vco_dbc_hz at 10 kHz -38.4 dBc/Hz there (and its typ block runs stopped: the tune
  run of band 15 found no operating point). c8 is not a clean test: its second pull-up also
  conducts at the hold edge, once clkb has fallen below about vdd - |Vtp| while clk is still under
  it. So a strong rise at the start of track, as far as c8 gives it, does not take the disturbance
  away, and the hold edge is not cleared either. Reading, not measured node by node: the clk
  inverter's edges move the main switches against the replica switches (clkx follows clkb through
  XKN/XKP, sized for the old edges), and the followers' load steps while the two paths hand over
  (docs/notes/sspd-track-hold-tank-load.md).

**Fix.** None committed: the candidate that holds all three corners within 1.4 ps without mismatch
(c3) disturbs the tank, and the one that leaves the tank alone (c5) reads +3.9 ps at slow and -3.3
ps at fast. Next: find which edge of s8's clk inverter disturbs the tank, on the sspd_load bench
(the load of each half in track and hold, edge by edge) rather than through the block runs' tune
scatter, then re-time clkx (XKN/XKP) to it; then
the block runs, the trim (kss moves by up to 1.8 times at typ), the loop's presets, the loop bench
and mismatch.

**Run.** Pulser: `signoff sim signoff/nossclk.toml pulser --corner C`. Cell: `signoff sim
signoff/nossclk.toml sspd --corner C --samples 0`; block runs: `signoff sim signoff/nossclk.toml
blocks --corner C` (c2, c3, c8, c5 at typ, c7 at slow and fast), each in a worktree holding the
candidate's circuit files (not kept in the tree). The delay tests, the waveform probes and the
pump-alone step were development copies of those decks.
