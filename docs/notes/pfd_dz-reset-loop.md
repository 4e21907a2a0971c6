# pfd_dz: the PFD's reset time ate the dead zone and lost edges at large lag

**Seen.** The first version used static master-slave flip-flops (transmission gates, a NAND in the
master and a NOR in the slave for the reset, the clock buffered twice) for all four flip-flops, and
resampled the raw UP and DN outputs themselves on the falling edges. Bench pfd_dz
(`signoff sim signoff/nossclk.toml pfd_dz`):
- typ: at 1.2 ns lag the PFD gave up pulses 140 ps wide, so the dead zone was about 1.1 ns, not
  Tref/2 = 1.6 ns (raw UP stayed high until 0.5 ns after the fb edge: clock to output 210 ps, the
  reset 220 ps later, and 100 ps from the reset to the output);
- slow: at 2.4 ns lag the reset was released 1.06 ns after the fb edge (0.66 ns once the clock
  buffers inside the flip-flops were removed), while the next ref edge came 0.74 ns after it: the
  edge was lost and the PFD read the 2.4 ns lag as a 0.74 ns lead.

**Cause.** A raw output of a three-state PFD ends when the reset has gone round the loop, not at
the other input's edge, so sampling the raw output adds the whole reset time to the phase error;
and the static flip-flop made that loop ten gates long.

**Fix.** (1) The dead-zone flip-flops now take D = 1 and are held in reset outside their window,
upr and not dnr (up) or dnr and not upr (dn), made by one NAND3 each: the window closes at the
other input's edge, two gates after it, whatever the reset does. (2) All four flip-flops are an
8-device dynamic D = 1 cell (set on the rising clock, cleared by r, no set until the next rising
edge after a reset released with the clock high). The reset loop is now 0.39 ns (typ) and 0.55 ns
(slow), the dead zone 1.60 to 1.68 ns at every corner, and 2.4 ns of lag works at slow (bench
pfd_dz, typ, slow and fast: dz_lag_ns, dz_lead_ns, rearm_ns in the circuit's header).
