# Reference spur of -21 dBc from the sampler's track/hold load on the tank

Seen: the first closed transistor loop at typ (signoff sim signoff/nossclk.toml loop --corner typ,
schematic) locked to 0.48 ps, but its tail gave spur_dbc = -21.4 dBc, with the sidebands at
fvco +- fref nearly equal (-21.7 and -21.4 dBc): phase modulation at fref.

Cause, found by two open-loop runs of the whole top at typ (ss_en low, no pump pulse, band 8,
ctl 0.833 V, 34 ns, spur over 5.9 to 33 ns):
- with the sampler clocked by ref as in the IP: -21.4 dBc, carrier 10.0005 GHz;
- with the sampler's clk tied low (its switches always tracking): -81.4 dBc, carrier 9.9554 GHz.
So the pump is not the source: the sampler's followers load the tank differently while they track
and while they hold, by enough to move the mean frequency by 45 MHz (about 7 fF a side). At 50 %
duty that is a square-wave frequency modulation at fref, about 2.7 ps of peak phase deviation
within each reference period, which the sampling instants (where the loop looks) do not see.

Fix (not made yet): keep the followers' load constant over the cycle, for example with a dummy
hold capacitor switched onto each follower by the opposite clock phase (the follower then always
drives one hold capacitor), or a second isolating follower stage. The row ref_spur stays in
signoff/pending with this figure until the fix is made; it is judged on the extracted sampler and
pump cell in any case.
