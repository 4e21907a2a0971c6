# vco: base and varactor bias moved with the tail current

**Seen.** The whole transistor loop did not settle at typ because the oscillator's free-running
frequency crept by about 2 MHz over hundreds of ns after start-up (docs/notes/loop-preset-drift.md,
docs/notes/loop-typ-excursion.md). A 40 ns run of the oscillator alone with the real bias block and
the real loads (code 7, ctl 0.6 V, sampler clocked by refbuf; a development deck, schematic, typ)
showed the tail's diode node falling by 2.6 mV and vb rising by 2.5 mV from 3 to 25 ns, and the
frequency over whole reference periods falling from 10.0416 to 10.0385 GHz.

**Cause.** The base bias vb and the varactor bias vg were made as ib times a resistor (xmb, xrb0,
xrb3), so any change of ib moved the bases, the varactor's bias and the tail together; the tail's
gates sat straight on the diode node, so the tail's Cgd fed the emitter node's RF onto it. At about
1 MHz per uA of ib, the 7 % of tail current seen in the whole top is several MHz.

**Fix (circuits/vco.spice).** vb, vd and vg are taps of one rppd string from vcc (ratios of vcc,
no part of ib), each with 0.5 pF; the tail's gates hang behind a 150 ohm rppd from the diode (with
the tail's own 6 pF of gate, about 1 ns), and the amplitude control (docs/notes/vco-amplitude-
corners.md) holds the amplitude, so a change of ib moves the frequency far less. The vco bench
prints the sensitivities kib_mhz_ua, kvcc_mhz_v, kvdd_mhz_v and drift_mhz (the frequency change
between [R5, R7] and [R7, R9] after a 0.6 fC start).

With it, at typ: kib_mhz_ua 0.246 (the former design: about 1 MHz/uA, not rerun here), drift_mhz -0.20 (the last
0.2 to 0.3 MHz of a settling of about 1 MHz from 4 to 17 ns); the bench's start run
extended to 62 ns (a development copy of benches/vco.sp, code 7, ctl 0.6 V, schematic, before a last
0.3 % trim of vd) read the
frequency over two-period windows from 17 ns on between 9.95442 and 9.95497 GHz with no trend (the
windows' own reading error is about 0.2 to 0.3 MHz), and the diode node moved 0.37 mV from 5 to
60 ns. The loop's creep also had a part in the bias block (not this cell's).

**Run.** `signoff sim signoff/nossclk.toml vco --corner typ` (and slow, fast): kib_mhz_ua,
drift_mhz.
