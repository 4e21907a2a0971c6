# params.txt: the block figures the loop model reads

`benches/blockruns.sh` measures the blocks at one corner and writes `$SIGNOFF_DIR/params.txt`; the
C++ model (model/params.cpp) reads it. Lines are `key value [value ...]` in SI units; `#` starts a
comment (the file carries comments that say where figures came from). Every figure is from the
**schematic** (kit devices, junction areas, the blocks' estimated wire loads), simulated at the
corner of signoff's environment (`$SIGNOFF_HEADER`) on the blocks of `$SIGNOFF_NETLIST`, so a drawn
block's extraction replaces its schematic without any change here.

The script fails (non-zero exit, no params.txt) when a run fails, a figure can't be read, or a value
leaves a range no working circuit leaves (`sane` in the script). It prints `char_core_min` (CPU time
of all its ngspice runs, in core-minutes), `char_runs`, `lock_band`, `lock_ctl_v` and `tank_amp_v`.
Its decks are bodies in benches/char/, written into full decks by benches/lib.sh (`lib_deck`), which
also wires each block by its port names (`*@inst` lines), so a block that gains or reorders a port
is still wired.

## Keys

| key | values | how it is measured (deck in benches/char/) |
|---|---|---|
| corner, fref_hz, vdd, vcc, temp_c | | signoff's environment |
| tune BAND CTL F_HZ | 9 a band, ctl 0.2..1.0 V by 0.1 | tune.sp, one run a measured band; the other bands derived from bands 0 and 15 (below) |
| hold_v | V | ctl.sp: .op with hold high at ctl 0.5 and 0.7 V (a source), the zero of the current |
| hold_r_ohm | ohm | the same two points: the hold's source resistance |
| kss CTL A_PER_RAD IOFF_A | at the two control voltages of 0.3, 0.5, 0.7, 0.9 V about the lock point | kss.sp (below), at the pulse of code kss_code |
| kss_code CODE | the pulser's code of the kss runs, 0..15 (required: a file without it is refused) | the full set: the code the logic's trim sets after lock for the lock band (benches/trim_code.sh, from rtl/); the loop set: BLOCKRUNS_PTRIM (below) |
| kss_acq CTL A_PER_RAD IOFF_A | at ctl 0.3, 0.5, 0.7, 0.9 V (the full set only) | kss.sp (below), at the pulse of code kss_acq_code |
| kss_acq_code CODE | the acquisition code, 0..15, not kss_code (with kss_acq: required by every command but `step`) | nossclk_ctrl's PTRIM_ACQ (benches/trim_code.sh, from rtl/) |
| tau CODE S | codes 0..15 | tau.sp (below) |
| lpf_r_ohm, lpf_c1_f, lpf_c2_f | | ctl.sp, circuit 2 (the lpf alone), .ac: C2 = Im(Y)/w at 1 GHz; R and C1 from 1/(Y - jwC2) at 1 MHz. C2 includes the lpf's own wire load (cw_ctl) |
| ctl_extra_f | F | ctl.sp: Im(Y)/w of everything on ctl (varactor, the pump off, the helper pump disabled) less the lpf alone, at 1 MHz; at 1 GHz it is smaller (a part sits behind a resistance), given in a comment |
| ctl_leak_a | A | ctl.sp: .op at ctl 0.6 V, hold low, helper off: the current the blocks push into ctl |
| fll_i_up_a, fll_i_dn_a | A | ctl.sp: .op, fll_cp enabled with up (dn) high, into ctl at 0.6 V |
| fll_dz_lag_s, fll_dz_lead_s | s | pfd.sp (below) |
| lock_window_lo_s, lock_window_hi_s | s of phase error, lo < hi (both required; the one key lock_window_s before is refused) | lockwin.sp and kss.sp (below; the full set: the sweeps at kss_acq_code) |
| lock_held_zero_s | s of phase error, between lo and hi (required) | kss.sp: where the held line after the pulse is zero (below, lock window) |
| div_start_s | s | divstart.sp (below) |
| sampler_v_per_rad | V/rad | kss.sp: slope of the held sp - sn at mid-pulse against the phase error (the standing runs at kss_code) |
| pn_vco_dbc_hz OFFSET DBC | 1e4, 1e5, 1e6, 1e7 Hz | isf.sp and vconoise.sp: ESTIMATE (below) |
| noise_pump_a2_hz S FC | A2/Hz, Hz | noise.sp, circuit 1: .noise of the pump's output current, pul high, at 100 MHz (white), and the flicker corner: the highest frequency below 100 MHz where the density is twice the white, interpolated in log-log between the sweep's points either side (`nossclk_meas flicker`) |
| noise_sampler_v2 | V2 | noise.sp, circuit 2: .noise of sp - sn with the sampler tracking, integrated 1 kHz to 1 THz (what a hold freezes: kT/C and the followers) |
| noise_ref_s2 | s2 | refnoise.sp: the variance of each reference edge's time from the buffer's own noise, over its whole band; the model folds it into 0 .. fref/2 (2 noise_ref_s2 / fref, s2/Hz, as noise_sampler_v2). ESTIMATE (below) |
| noise_ref_supply_s2_hz | s2/Hz | refnoise.sp: the delay's supply sensitivity times an assumed supply noise of 30 nV/rtHz, squared: a white density, added as it is. ESTIMATE (below) |
| noise_bias_a2_hz | A2/Hz | noise.sp, circuit 3: .noise of the bias block's ib_vco current into the vco's ib pin, at 1 MHz |
| sens_vco_ib_hz_per_a | Hz/A | isf.sp, after its kicks, at the lock point (lock band and ctl, the sampler holding): a 10 uA step into ib_vco (on top of the bias block's output); three windows of 1.6 ns (before, during, after) cancel a linear drift |

### tune
Measured bands: 0 and 15, and every band whose curve derived from them (below) comes within 0.2 %
of 32 fref somewhere between 0.2 and 1.0 V (at typ bands 6 and 7; the lock band is always among
them, and the script fails if it is not). The other bands are derived, not simulated: the bank's
bits are binary-weighted capacitors on the tank, so at each ctl 1/f^2 is taken linear in the code,
1/f(c)^2 = 1/f(0)^2 + (c/15) (1/f(15)^2 - 1/f(0)^2); their `# band` comment says so. Check (typ,
schematic, the tree of 18:00 UTC, build/dev/blk0_typ with all 16 bands measured): the derived
curves lay within 6 MHz of the measured ones at every ctl (band 8 within 10 MHz: that run had held
ctl 22 ns longer before its ramp), against the measured fits' own rms residuals of 2 to 5 MHz. So
the bank search's first steps (codes far from 32 fref) read derived frequencies; its last steps,
the lock band and its neighbour are measured. The derived bands' Kvco follows from the two end
bands'.

A measured band is one transient, from the band's own operating point (a bank code changed inside a run takes
tens of ns to settle: the bank's switch nodes charge through their 20 kohm bias resistors; a first
version that stepped the code inside one run read 5 to 12 MHz rms off its own fit). The load is the
top's (load_top.sp): the bias block feeds every ib, refbuf clocks the sampler at fref, the pump is
off (ss_en low), the first div2_cml runs into 20 fF a side, outbuf into 50 fF a side; refbuf (AC
coupled) runs from a 50 ohm sine that starts at its mid level at t = 0. The tank starts at +-35 mV
(v(tp) - v(tn) = -70 mV at the operating point, 7.4 mA in the coil: a start of about 0.7 V, the
oscillator's own amplitude; +-0.3 V put 64 mA in the coil and rang the tank to about 4 V,
docs/notes/char-tank-start.md). The amplitude loop starts with its full tail current, so the tank
grows to up to twice its amplitude and settles by about 4.5 ns (typ, slow) and 7 ns (fast); after
1.4 ns plus two reference periods of start-up (about 7.8 ns; two whole periods, so that the ramp
keeps its place against the reference's edges) ctl ramps from 0.1 to 1.1 V over two reference
periods. The fit also gives each measured band's frequency while the sampler holds (P + Q/2), as
`hold` lines of the run's fit.txt (not in params.txt): the isf run's kick period. The sampler puts the tank in two states, tracking and holding, whose frequencies differ
by 60 to 100 MHz; each oscillator cycle that lies wholly in one state gives a frequency at its ctl,
and a least-squares fit f = P(ctl) + s Q(ctl) (P of degree 5, Q the hold-track split of degree 2,
s = +-1/2) gives f = P + (H - 1/2) Q + E, with H the hold share of a period (from ref's edges) and E
the phase the switching itself adds (a period's counted cycles less the model's integral over it).
The script checks that each curve rises; `# band` comment lines give each fit's rms error.

Ramp check (run once at typ: CHAR_CHECK=1 adds tune_check.sp, code 8 at two static ctl values held
24 ns each; the frequency is the count of cycles over whole reference periods late in each part;
schematic, the tree of 07:05 UTC, run in build/char-dev/check2 against the tune of
build/signoff/char-typ):

| ctl | static, 12 to 24 ns (0.3 V) and 36 to 48 ns (0.8 V) | ramp (tune8) | ramp - static |
|---|---|---|---|
| 0.3 V | 9763.7 MHz | 9770.8 MHz | +7.1 MHz |
| 0.8 V | 9868.4 MHz | 9875.5 MHz | +7.1 MHz |

The slope agrees (104.7 MHz over the 0.5 V in both); the offset is not the ramp's speed: a ramp down
the same band read within 1.5 to 3 MHz of the ramp up (an earlier tree, build/char-dev/t3), and
the static run's own frequency fell by 25 MHz over its first 5 ns and by about 1 MHz more up to
15 ns at a fixed ctl, the same with the HBTs' self-heating turned off (selft=0, build/char-dev/t5):
slow nodes of the loads (bias filters of the dividers and the output buffer, coupling capacitors)
still settle when the ramp runs, 1.4 to 8 ns after each band's operating point. So the tuning
curves' slopes (Kvco) hold to about 1 %, their frequencies read about 7 MHz (0.07 %) high at typ.

### kss
kss.sp, one run a control voltage (ctl held by a source) and a code. Two tables, each exact at its
code: kss at kss_code, the trimmed code, at the two of 0.3, 0.5, 0.7 and 0.9 V that bracket the lock
point; and in the full set kss_acq at kss_acq_code, the acquisition code, at all four. The model
interpolates kss and ioff linearly between neighbouring control voltages and holds the end values
outside the table (model/params.cpp, kss_at): the two that bracket the lock point give the same
figures at the lock point as four, but the cold start reads held end values where ctl travels away
from it (lock_us -4.6 % at slow with two), so the acquisition's table has four
(docs/notes/char-cost-kss-bracket.md). The deck holds the sampler of
sspd_cp, clocked by refbuf, and the pump, pulsed by the real pulser at the run's code (its code bits
from sources behind 1 kohm, as in tau.sp), into ctl. The tank
is a stand-in (two antiphase sines at 32 fref around vcc behind 10 ohm: the tank's impedance is low
at the sampler's input, whose capacitance the coil resonates) at the amplitude the tune run
measured in the lock band at the lock point. The charge of a cycle depends on the cycles before it
(the pump's mirrors do not settle inside the pulse: circuits/pump.spice), so the two tables are read
from two kinds of run:

- **kss, the trimmed code: the phase stands still, as in lock.** The stand-in's phase is held for
  five cycles at each of five values 3 ps apart (the lowest also through four warm-up cycles), and
  the charge of the last two cycles of each hold is read; a line through the three holds nearest
  the zero gives the slope and the zero. After a 3 ps step the first cycle still carries most of
  the charge of the phase before; the slope from cycles 4 and 5 of each hold lay within 0.3 % of
  the slope from cycles 9 and 10 at slow and 3.3 % under it at fast, the zero within 0.13 ps
  (docs/notes/char-kss-standing-phase.md). The holds are centred on the zero of the acquisition
  code's sweep at the same control voltage (full set) or on the loop preset's settled error (loop
  set); a run whose zero does not lie between two inner holds is run again once, centred on its own
  zero (kssCV_again; kss_table.txt says which).
- **kss_acq, the acquisition code: a sweep, as the phase moves through the capture.** After four
  cycles of warm-up the phase steps once a cycle, right after the pulse (in the hold), up through
  seven values 3 ps apart (-9 to +9 ps) and back down through six (+6 to -9 ps); the first of them,
  just after the jump from the warm-up's phase, is not read (docs/notes/char-kss-history.md). Each
  direction has its own zero (at typ, ctl 0.5 V: +7.0 ps up, -1.5 ps down, a shift linear in the
  sweep's rate: docs/notes/char-kss-sweep-direction.md); in each direction the zero is where the
  charge rises through zero with the phase, nearest zero phase, a line through the three cycles
  nearest it gives the charge per radian, and the table takes the means of the two directions. A
  sweep that does not rise through zero in both directions, or does so only between a direction's
  end cycle and its neighbour, is run again once, centred on the mean of its two directions' zeros
  (kssacqCV_again; docs/notes/char-kss-sweep-placed.md; kss_acq_table.txt says which). Its first
  sweeps run about 0 ps, those at the two control voltages away from the lock point from the zero
  its sweep at the nearer of the two about the lock point read. Such a sweep reads a slope that
  is not the standing one: at slow, ctl 0.5 and 0.7 V, code 6, 12 to 15 % under it (same note).

The phase error is nossclk_meas phase --dir rise (the tank's rising crossing minus ref's rising
vdd/2 crossing at the sampler's clk); the charge is the integral of the current into ctl over the
whole reference period from each sampling edge (after the pulse the pump's output carries a
current for some hundreds of ps). The slope and the charge at zero error are both divided by tau
of the table's code from the tau run (the runs' own pulse against that tau must be within 3 %, or
the script stops), so that **charge per cycle = (kss * phase + ioff) * tau(code)**. Sign: positive
into ctl when the oscillator is late. Steps of 4 ps (25 a cycle of the stand-in): on the
extraction, against 3 ps, the swept kss within 1.8 % and the zeros within 0.14 ps at typ and slow,
the model's figures within the cost rule (docs/notes/char-cost-kss-bracket.md); at 3 ps, at typ,
ctl 0.5 V, on the schematic, kss and ioff were within 0.4 % and 0.05 % of a run at 2 ps. Three
warm-up cycles instead of four were inside the rule too, for 2.5 % less CPU a run, and are not
taken (same note). Five phases (-3 to +9 ps) instead of seven gave the swept kss 12 % lower at the
same phases (the cycles before a reading move its charge), so the sweep keeps seven. The stand-in
is not the tank: no standing run on the real oscillator's tank was made to compare with it.

What kss is: the pump's mean current per radian during the pulse **at code kss_code**, and ioff
its offset there; kss_acq and its ioff the same **at code kss_acq_code**. Part of the pump's charge
per cycle does not scale with the pulse width (the cell's switch kicks, the current after the
pulse: docs/notes/loop-static-error.md), so the mean current is not the same at every code. At each
pulse the model takes the table of the pulser's code at that instant (model/params.cpp,
kss_table_code): at kss_code the kss lines, at kss_acq_code the kss_acq lines, each measured
there (to the kss runs' resolution); at any other code the nearer of the two codes' table (by
code; midway, kss_code's), its current over the pulse tau(code), so the charge is that code's
scaled by tau(code) / tau(its code). A file without the acquisition's table (the loop set's
params_step.txt, which `step` alone reads) scales kss to every code. `nossclk_model run` says in
a comment which table lock_us (the pulser's code at lock) and the loop figures (the trimmed code)
took, and whether measured or scaled. Between the acquisition code (14) and the trimmed code (6
or 7) the measured current differed by -18 to +17 % at 0.3 to 0.9 V (extracted block runs of CI's run
of commit 575c2ff, the sweeps made again at code 14), and lock_us by +19 % at typ and -12 % at
slow against the scaled gain (docs/notes/char-kss-trimmed-code.md). kss_code is the code the loop runs at once its trim is done:
the full set takes the code the logic's trim sets for the lock band of stage 1 (nossclk_trim:
TRIM_CODE, or TRIM_CODE_LOW when the band is at or below TRIM_BAND, whose reset value is nossclk_regs's
TRIM_BAND_INIT; benches/trim_code.sh reads the four from rtl/ and stops where it cannot), so the
loop figures at the trimmed point (bw_mhz, pm_deg, jitter_ps, tail_err_ps) take the measured gain
wherever the model's own trim sets that code (its search ends in a band on the same side of
TRIM_BAND; at the three corners on the extraction of commit 9cd783c it ended in the lock band); the loop set takes BLOCKRUNS_PTRIM, the code of the loop bench's preset, at which
the model's step runs. kss_acq_code is nossclk_ctrl's PTRIM_ACQ (benches/trim_code.sh reads it from
its one declaration and checks that it is passed down unchanged and is PTRIM_OVR's reset value):
the bank search, the helper loop and the sub-sampling loop's capture run at it until the trim
(lock_us). sampler_v_per_rad (the pump's input, for the jitter at the trimmed point) comes from the
standing runs at kss_code; the lock window's held slope after the pulse, in the full set, from the sweeps
at kss_acq_code, the code at which the logic declares lock (its comment gives the window through
the trimmed code's slope too), in the loop set from its standing runs at kss_code. At the lock point,
over the same divisor, the mean current at the trimmed code lay -1.5 % (typ, code 7) and +3.3 %
(slow, code 6) from code 8's (model on extracted block runs, CI's recorded folders of commit
9cd783c with the kss runs made again at those codes). (Before kss_code,
every run was at code 8, and kss was divided by the runs' own mean pulse: docs/notes/char-kss-
trimmed-code.md.)

### tau
tau.sp: refbuf, the pulser and the pump of sspd_cp (its real load), the code stepping every second
reference cycle; the second pulse at each code is read (the first after a bit turns on is up to 15 %
longer: the bit's floating capacitor starts from another charge; the second is within 1 % of the
third, checked once at typ). Steps of 10 ps (no tank signal in this deck): at typ every code within
0.06 % of a run at 5 ps (at 20 ps, up to 2 % off).

### lock window
lockwin.sp: the lock comparator clocked by refbuf, sp/sn from sources behind 2 kohm with 40 fF a side
at the held common mode of the tau run, the differential stepping by 5 mV a cycle from 80 to 125 mV
on each side: the edges in volts. kss.sp gives the held difference after the pulse (what the
comparator reads) against the phase error: slope and value at zero (a line through the cycles
within 6 ps). Each edge in volts through that line is an edge in phase error: lock_window_lo_s and
lock_window_hi_s, the lower first (the held difference falls as the oscillator is late, so the
upper volt edge gives the lower phase edge); lock_held_zero_s is the line's own zero, where the
comparator's window is centred (CI's run of commit 575c2ff: -2.60 / +1.06 / -5.35 ps at typ /
slow / fast). The comment above them gives the volts, the line and, in the full set, the edges
through the trimmed code's line. Steps of 20 ps (at typ the same decision in each of the 20
cycles as at 10 and 5 ps).

The model's comparator (Params::outside_lock_window) compares the held difference
v = -a sin(theta - th0), the sampled tank's sine times the held peak a about the held zero th0,
with the two thresholds. Matching v and its slope at zero error to the deck's line (f0 = 32 fref)
gives tan th0 = 2 pi f0 zero and the thresholds over the peak (edge - zero) 2 pi f0 cos th0, which
are what the file's three keys allow exactly: ss_win is high where sin(theta - th0) leaves
[2 pi f0 (lo - zero) cos th0, 2 pi f0 (hi - zero) cos th0]. Near lock that is the phase error
outside [lo, hi] (to the sine's curvature); in a loss it is the share of reads the comparator
itself gives, (asin(u_hi) - asin(u_lo)) / pi of a uniform phase (CI's run: 0.51 / 0.66 / 0.31 at
typ / slow / fast). The held zero is taken as a shift of the sine's phase (a delay of the
sampling instant), not an offset of the held voltage: it moves later as the devices slow (fast,
typ, slow), and over CI's kss cycles beyond 8 ps of error the shifted sine fits the held
difference with an rms residual of 5.9 mV at fast against 11.6 mV for a sine plus an offset
(slow 4.6 against 6.5 mV, typ 5.3 against 3.7 mV, where the zero is small and the two differ
little). The model took the window as |sin theta| > sin(2 pi f lock_window_s) before, a
half-width about zero error: docs/notes/lockcmp-window.md.

### helper dead zone
pfd.sp: two copies of pfd_dz clocked by refbuf, each into its own fll_cp (into ctl held at 0.6 V),
fb from a 50 ps edge source behind 100 ohm (standing for div4_tspc) whose offset grows by 10 ps a
cycle over 15 cycles read from Tref/2 - 10 ps: lag in one copy, lead in the other. Every fb edge is
placed from the run's own first rising ref edge after 1 ns (the deck's control block runs a first
transient with the fb sources idle, measures that edge, places the trains and runs the sweep).
en does not clear the PFD's flip-flops and the operating point leaves them in a state that depends
on the corner, so each copy first sees two edges of one input: copy A's train starts after two ref
edges (it is read from cycle 3), copy B gets one extra fb pulse before its train (read from cycle
2: docs/notes/char-pfd-pairing.md). Before it reads a dead zone the script checks the pairing in
each copy's raw flip-flops (upr, dnr) at every cycle read: in copy A each fb edge meets the ref
edge before it, in copy B the ref edge after it; a wrong pairing stops the run with a message
(docs/notes/pfd-deadzone-placed-edges.md). The dead zone is the offset midway between the last
cycle whose helper-pump charge stays under 0.5 fC and the first above it (into ctl for lag, out of
it for lead). The PFD's up and dn cross vdd/2 some cycles earlier, as runts the pump does not
follow. Steps of 20 ps (no tank signal): at typ both edges within one sweep step (5 ps) of a run at
10 ps; the sweep of 10 ps a cycle read both within 5 ps of one of 5 ps a cycle over 28 cycles at
all three corners (docs/notes/char-cost-cut.md). The figure's resolution is the sweep step: a
shift of the sweep's grid by 2.3 ps (the run's own edge against the tune run's) moved the fb-first
dead zone at typ by +7.6 ps, one step less the shift.

### divider start
Two parts, added: divbias.sp times the bias block's turn-on of the dividers' currents after div_en
rises (ib_d1 to 95 % of its end value; the three outputs into diodes of the dividers' reference size:
with the dividers themselves a latch's start stopped ngspice); divstart.sp runs the three div2_cml
and the div4_tspc with the currents on, their en rising at 1 ns behind 1 kohm, the tank a stand-in at
32 fref of the measured amplitude behind 10 ohm: the time to the first fb_clk edge after which two
periods are within 3 % of Tref. One run over the bias's 40-odd ns at 2 ps steps would cost more.
The chain runs at 3 ps steps for up to 46 ns after en (at typ 21.01 ns against 21.29 ns at 2 ps),
and stops itself once the chain runs: it pauses after counts of time points
(about every half reference period from 12 ns after en) and ends at the first pause at which the
last three rising fb_clk edges lie a reference period apart, within 2.5 %; without a valid edge by 46 ns a
second run (divstart_long) goes to 90 ns.

### noise (estimates)
ngspice has no periodic noise analysis and its devices are silent in a transient, so no noise here
comes from a transient.
- Oscillator: isf.sp kicks the tank (lock band and ctl, the top's load, the sampler holding) with 16
  differential charges of 5 fC spread over one period (from 8 ns, once the amplitude has settled at
  every corner, one every 10 + 1/16 periods of the lock band's holding frequency at the lock point,
  from its tune fit; the tank starts as in tune.sp: docs/notes/char-isf-kicks-settled.md); the
  phase step each leaves (crossings 0.45 ns after against crossings before) is the impulse
  sensitivity g (rad/C) at that phase. vconoise.sp
  forces tp, tn and the bases to their values at the same 16 phases (.op) and runs .noise of the
  differential short-circuit current at the tank (the vco's own devices and the coil's loss; ib from
  a noiseless source). L(df) = [<g^2 S(f0)> + <g sqrt(S(df) - S(100 MHz))>^2] / (2 (2 pi df)^2), the
  second term the upconverted flicker, <> the mean over the cycle. (Each kick is a 10 ps triangle
  with a 1 fs top: ngspice 45 reads a pulse width of 0 as the whole run, and before that change the
  "kicks" were one 1 mA step: docs/notes/char-isf-kick-width.md.)
- Reference buffer: each reference edge is sampled once a period, and it samples the buffer's
  whole noise band, so its noise is taken as the sampler's is. .noise at the operating point (the
  AC-coupled first stage biases itself at its threshold) of the first stage's output n1, integrated
  over 1 kHz to 1 THz (ngspice's onoise_total, squared: V2), over n1's slope at its falling vdd/2
  crossing (0.45 to 0.55 vdd in the transient at vdd, where the input's sine rises through its mid
  level at 3 Tref), squared, is noise_ref_s2 (s2). The model folds it: the edges' times are a
  white sequence at fref, one-sided density 2 noise_ref_s2 / fref over 0 .. fref/2 (s2/Hz). The
  band: n1's noise falls as about f^-1.3 in power above 100 GHz, and a second .noise to 100 GHz
  checks it, the script failing when the last decade (100 GHz to 1 THz) adds more than 5 % of the
  integral (2.24 % at typ; a run to 100 THz adds another 1.7 %: docs/notes/model-ref-noise-fold.md).
  The input-referred density (written beside it in ref_noise.txt) rises again above 10 GHz,
  where the stage has no gain, and has no finite integral; output noise over the output's slope
  is the figure that converges. The later stages see fast edges and are left out.
  noise_ref_supply_s2_hz: the delay's supply sensitivity (two transients, vdd and vdd + 20 mV)
  times a supply noise of 30 nV/rtHz (an assumption, stated here), squared; a density, not
  folded. The comment line above the keys (`# reference buffer: n1 noise V V2 (1 kHz to 1 THz, P
  % above 100 GHz) over its slope S V/s, delay K s/V times D V/rtHz of supply (typed in, not
  measured)`) states the assumed 30 nV/rtHz beside the figures; the model checks it against the
  keys where it is given (V/S^2 and (K D)^2 within 1e-4), and prints the supply's share
  (jitter_supply_share_pct and jitter_ref_supply_share_pct, model/README.md).
  Before the fold the key was noise_ref_s2_hz, the first stage's noise referred to the input at 1
  MHz over the input's slope, taken as white: the model reads a file with it (the other commands
  take it) and the jitter estimate refuses it.
- Oscillator kicks (isf.sp) run with the sampler's clk held at vdd (holding): a clocked sampler's
  two states would move the phase between the windows before and after a kick.

## How it is run
signoff/nossclk.toml has the bench `blocks` (command `bash benches/blockruns.sh`, every block in
`cell`; no row uses it, so `signoff run` does not run it): `make blocks CORNER=typ` runs

    signoff sim signoff/nossclk.toml blocks --corner typ

and the command benches `model` and `loop` run the same script first. The runs below were made
through an equal development configuration before that entry existed.

## Measured (schematic)
Runs: `signoff sim signoff/nossclk.toml blocks --corner CORNER --out build/signoff/char-CORNER` (then through the equal development configuration), schematic with estimated wire loads. Other blocks changed during the day:
each run takes the circuits as they were. typ (A) is the tree of 07:05 UTC with the script of
commit 73af3b8 (kss then read to the pulse's end, three phases a ctl: superseded); slow is the tree of
08:24 UTC with this script (finished with LIB_REUSE=1 after the kss, dead-zone and divider-start
fixes: each changed deck ran again, unchanged ones were kept); typ (B) and fast: see the end of
this section. Every value is in params.txt of the run folder; a summary:

| key | typ (A), 07:05 tree | slow, 08:24 tree |
|---|---|---|
| lock band, ctl there, tank amplitude | 6, 0.644 V, 0.742 V | 0, 0.419 V, 0.531 V |
| hold_v, hold_r_ohm | 0.612 V, 25.1 kohm | 0.580 V |
| kss at 0.3/0.5/0.7/0.9 V (uA/rad, during the pulse) | 10.9 / 7.1 / 6.2 / 5.8 (superseded method) | 7.0 / 6.0 / 8.1 / 10.6 (0.9 V: zero beyond +9 ps) |
| ioff at the same (uA) | -2.8 / -2.7 / -3.2 / -4.8 | -0.5 / -2.6 / -3.9 / -7.4 |
| tau code 0 / 8 / 15 (ps) | 162 / 298 / 603 | 230 / 419 / 837 |
| lpf R, C1, C2 | 11.89 kohm, 20.0 pF, 1.528 pF | 13.33 kohm, 22.0 pF, 1.678 pF |
| ctl_extra_f (1 MHz), ctl_leak_a | 50 fF, +0.18 nA | 47 fF, +1.7 nA |
| fll_i_up_a, fll_i_dn_a | 59.7, 60.5 uA | 55.7, 56.9 uA |
| fll_dz_lag_s, fll_dz_lead_s | 1.672, 1.668 ns | 1.646, 1.661 ns |
| lock window (held V; phase) | -102.5 .. +107.5 mV; -7.7 .. +11.8 ps (key 9.8 ps) | -87.5 .. +87.5 mV; -14.6 .. +16.7 ps (key 15.7 ps) |
| div_start_s (bias + chain) | 63.1 ns (42.1 + 20.9) | 93.1 ns (60.4 + 32.7) |
| sampler_v_per_rad | 0.173 | 0.090 |
| pn_vco 10 kHz / 100 kHz / 1 MHz / 10 MHz (dBc/Hz, estimate) | -53.0 / -81.9 / -106.7 / -127.7 | -40.2 / -69.9 / -97.7 / -120.8 |
| noise_pump (A2/Hz, corner: a grid point, before the interpolation) | 1.09e-23, 3.2 MHz | 1.39e-23, 1.6 MHz |
| noise_sampler_v2 | 3.65e-7 V2 | 4.29e-7 V2 |
| noise_ref_s2_hz (the density at 1 MHz, before the fold) | 1.05e-34 s2/Hz | 7.2e-34 s2/Hz |
| noise_bias_a2_hz, sens_vco_ib | 2.49e-22 A2/Hz, -0.29 MHz/uA | 2.91e-22 A2/Hz, +0.65 MHz/uA |
| CPU of the runs (core-minutes) | 13.1 | 23.4 |
| nossclk_model run on it | bw 2.05 MHz, pm 55.2 deg | bw 5.84 MHz, pm 55.4 deg |

typ (B): the tree of about 08:00 UTC (AC-coupled refbuf, the vco's amplitude control) with this
script, build/signoff/char-typ2 (finished with LIB_REUSE=1): lock band 6 at ctl 0.444 V, tank
0.738 V; kss 10.7 / 7.9 / 11.4 / 19.9 uA/rad, ioff +3.3 / +0.34 / -0.11 / -1.65 uA; tau 162 / 297 /
603 ps; lpf 11.89 kohm, 20.0 pF, 1.528 pF; ctl_extra 50 fF; fll 60.1 / 60.9 uA; dead zone 1.658 /
1.667 ns; lock window -12.2 .. +6.0 ps (key 9.1 ps); div_start 78.4 ns (57.4 + 21.0); sampler
0.161 V/rad; pn_vco -47.5 / -77.1 / -104.3 / -126.7 dBc/Hz; noise_ref 5.5e-34 s2/Hz (at 1 MHz, before the fold); sens_vco_ib
+0.28 MHz/uA; 22.0 core-minutes; nossclk_model run: bw 9.42 MHz, pm 50.9 deg.

typ (C): the tree of 18:00 UTC with this script (bands 0, 6, 7, 15 measured, the others derived;
the real kicks in isf), `signoff sim signoff/nossclk.toml blocks --corner typ --out
build/dev/blk3_typ`: lock band 6 at ctl 0.467 V, tank 0.729 V; hold_v 0.612 V; kss 24.2 / 18.6 /
25.9 / 32.4 uA/rad, ioff -4.3 / -7.9 / -10.6 / -15.1 uA; tau 162 / 297 / 603 ps; lpf 11.89 kohm,
20.0 pF, 1.528 pF; fll 60.1 / 60.9 uA; dead zone 1.657 / 1.665 ns; lock window 9.9 ps; div_start
78.4 ns (57.4 + 21.0); sampler 0.149 V/rad; pn_vco -57.6 / -80.8 / -101.4 / -121.4 dBc/Hz;
sens_vco_ib +0.152 MHz/uA; 15.9 core-minutes (a busy machine; docs/notes/char-budget.md);
nossclk_model run: bw 3.87 MHz, pm 59.6 deg, bank 6, ptrim 0. Against the script before (the same
tree, all 16 bands measured): docs/notes/char-budget.md.

What the figures say about the circuits (for their owners; nothing here changes them): the
detector's zero (where the pump's charge per cycle is zero, -ioff/kss) moves with ctl by several
ps, and at slow lies beyond +9 ps at ctl 0.9 V; the lock window is asymmetric about zero error.

## The loop set (BLOCKRUNS_SET=loop): params_step.txt

`BLOCKRUNS_SET=loop BLOCKRUNS_BANK=B BLOCKRUNS_PTRIM=T bash benches/blockruns.sh` (the loop bench's
model step at its preset: band B, trim code T) writes `$SIGNOFF_DIR/params_step.txt` and no
params.txt: corner, fref_hz, vdd, vcc, temp_c; the tune lines of band B only (and of its neighbour
towards 32 fref, up to two bands away, where B's curve does not reach 32 fref within 0.2 to 1.0 V:
no band is derived); hold_v, hold_r_ohm; kss at the two control voltages about the lock point (the
ctl where the measured lock band's curve crosses 32 fref, as above), at the pulse of code T
(kss_code T; no acquisition table); tau (every code: one run; T is checked); lpf_*, ctl_extra_f, ctl_leak_a, fll_i_up_a, fll_i_dn_a; fll_dz_lag_s, fll_dz_lead_s;
lock_window_lo_s, lock_window_hi_s, lock_held_zero_s. No div_start_s, no sampler_v_per_rad and no noise key. Runs: tune of band B (and
its neighbours where needed), ctl, tau, two kss, pfd, lockwin. It prints char_core_min, char_runs,
lock_band and lock_ctl_v. `nossclk_model step --params params_step.txt --bank LOCK_BAND --ctl auto
...` takes the file (model/params.cpp, ParamsUse::step; it refuses a file without a key it needs,
the step's band or its trim code); `nossclk_model run` and the other commands refuse it.
