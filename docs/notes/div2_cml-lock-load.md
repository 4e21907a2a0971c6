# div2_cml: cutting the first divider's power in lock without moving the tank

Seen: the first div2_cml cell stays on in lock (docs/notes/div2_cml-shutoff-tank-load.md), 1.22 mA
from vcc at typ with its ib, because cutting it moved the oscillator by 65 to 148 MHz. The aim: a
move at the shut-off under 0.1 MHz (creep deck, divoff_jump_mhz) with as much of the cell's power
cut as can be. The creep deck's 6-Tref windows scatter by about 0.1 MHz at typ with nothing
switched (f_w1 to f_w9 within 0.23 MHz), and 0.1 MHz is some 7 aF a side of the tank's 338 fF a
side (1.5 nH differential at 10 GHz: df = -f dC / (2 x 338 fF), 14.8 MHz a fF). So each attempt
was read first on the cell alone, as an effective capacitance a side at 32 fref: the first two
cells driven by ideal tank-like sines, the 32 fref part of the input current in quadrature, to
about 1 aF (benches/dev/div2_load.sh; attempts 1 to 5 in scratch copies of it with the cell's
sizes changed as said, typ, 0.4 V peak a side). Against the chain running (both cells on,
17.731 fF a side), the lock state as built (first cell on, second off) is -1.9 aF.

Cause (of the limit): the tank's load is the clock switches' gate charge through 121 fF. That
charge follows the switches' source and drain levels, which follow their current, so any cut of
the tails moves the tank by fF: the switches must keep their current, and the latches that carry
it. Only what hangs behind the latches can stop: the output followers (0.32 mA), which drive the
second cell, itself off in lock. Stopping them changes the base charge on the slave's collectors,
which reaches the tank through the master's data pair and the switches' drains: some aF.

Attempts:
1. The whole first cell off (the shut-off as first built): 13.385 fF, -4.35 fF, about +64 MHz
   (the creep deck gave +65 MHz with the first landing's circuits). Sums over 19 to 24 ns.
2. Keep-alive tail: each latch tail cut to one of its nine fingers (about 50 uA), followers cut,
   g and its replica on: 15.287 fF, -2.44 fF, about +36 MHz; it saves 1.05 mA. Rejected.
3. Tails off, g and its replica kept at their on levels, followers cut: 13.414 fF, -4.32 fF, as
   the whole cut: the gate bias does not hold the load; the switches' current does.
4. Followers stopped (a new pin oen on the cell; the followers' sinks took gb through a 0.3u/0.13u
   pass device, their gate grounded with oen low; the IP drove the first cell's oen from div_en;
   every bench that places the cell wired it): -8.2 aF at typ, about +0.12 MHz (sums over 14 to
   19 ns); it saves 0.32 mA (0.48 mW). In the creep deck, whole top, loop open, on a development
   copy of the tree with the pin:
   | corner | as built | followers stopped |
   |---|---|---|
   | typ | +0.021 MHz; vcc 10.217 -> 7.922 mA | +0.085 MHz; 10.219 -> 7.604 mA |
   | slow | not run | -0.031 MHz; 9.409 -> 7.054 mA |
   | fast | not run | +0.815 MHz; 11.130 -> 8.257 mA |
   At fast the deck's windows swing by +-0.55 MHz with nothing switched (f_w3 3.43 to f_w6
   4.55 MHz, a period of about 36 Tref), so its figure reads that swing; the cell alone
   (div2_load with the pin, fast, 0.45 V peak) gives the stopped followers -16.0 aF, about
   +0.23 MHz, against +1.1 aF for the lock state as built. It misses the aim at fast, so the pin
   was not kept.
   The committed bench (the followers' state made as a copy of the cell, state nof) at typ,
   0.39 V peak: lock as built -2.0 aF (+0.029 MHz), followers stopped -7.6 aF (+0.112 MHz),
   whole cell off -4.37 fF (+64.6 MHz); 1.222 -> 0.901 mA. At slow (0.34 V peak; the run's
   script stopped after ngspice, as it was edited during the run, and these figures are its awk
   on that run's wave): lock as built -3.3 aF (+0.050 MHz), followers stopped -6.6 aF
   (+0.100 MHz), whole cell off -4.87 fF (+73.5 MHz); 1.139 -> 0.821 mA.
5. Followers' sinks cut to 1/3 (2u of 6u) and to 2/3 (4u) at typ: -11.0 aF and -1.7 aF; they
   save 0.21 and 0.10 mA. The load is not monotonic in the followers' current, and neither beats
   attempt 4 for what it saves.
Not tried: an always-on input buffer between tank and cell. To drive the cell's 18 fF a side and
its own at 10 GHz with 0.3 V a side from a resistive load it needs R C under about 16 ps, some
400 ohm and 0.8 mA: no less than the latches it would let stop, and its own input would still
have to hold its load to 7 aF while its load moves by 4.4 fF.

Fix: none kept; the first cell stays whole in lock. What is open: the followers' part could pass
at fast with their change on the slave's collectors made smaller (a smaller follower base, or
the followers fed from the master's side), not tried; slow and fast as built were not run in the
creep deck, and the deck's swing at fast hides a 0.1 MHz step there.

Source: every figure here is a development run of the schematic: the div2_cml cells' netlists in
div2_load (driven by ideal tank-like sines, each cell's ib an ideal 50 uA where the IP feeds it from
the bias block, the second cell loaded with 20 fF a side), and in the creep deck the whole top with
the sampler and pump cell extracted and the other blocks schematic.

Run: `signoff sim benches/dev/creep.toml div2_load --corner C --out build/dev/div2-load-C`
(dc_lock_af, dc_nof_af, df_nof_mhz, icc_lock_ma, icc_nof_ma: the lock state as built and attempt
4, on the committed cell); `signoff sim benches/dev/creep.toml creep --corner C --out
build/dev/creep-C` (divoff_jump_mhz, icc_on_ma, icc_off_ma).
