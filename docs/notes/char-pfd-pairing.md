# The early-fb sweep of the dead-zone deck gave no pulse

Seen: benches/char/pfd.sp, copy B (fb leading ref by T/2 - 20 ps, growing 5 ps a cycle to T/2 +
90 ps), gave no dn pulse in 22 cycles at typ, while the pfd_dz bench reads a lead dead zone of
1.656 ns (T/2 + 56 ps). In a first try, fb's first edge came T/2 + 40 ps after the first ref edge;
in a second, 1.6 ns before it, right at ref's first falling edge after the operating point.

Cause: a three-state PFD keeps the pairing it starts in. In the first try it paired each fb edge
with the ref edge before it (a lag that shrank, never a lead); in the second, the first fb edge
fell with ref's first falling edge (the edge the PFD's resampling flip-flops use) and it did the
same.

Fix: copy B is enabled by its own en, between the first ref edge and its first fb edge, so that the
first edge it sees is fb (benches/char/pfd.sp). The loop deck and the chip enable fll_en at any
time: the helper's dead zone as a lead then depends on which pairing the PFD starts in, which the
model should know (reported to its owner).

Run: `signoff sim signoff/nossclk.toml blocks --corner typ`: fll_dz_lead_s in params.txt.
