# The first pulse after a trim bit turns on is longer

Seen: the tau deck stepping the trim code once a reference cycle read code 8 at 340 ps and code 9
at 325 ps (not monotonic), and codes 2, 4, 6, 10, 12, 14 long as well (typ, schematic; three
pulses a code, run once by hand in build/char-dev/t8: code 8 read 340.2, 297.6, 295.8 ps; code 12
456.5, 428.0, 426.6 ps; codes whose bits only turn off read the same three times).

Cause: a pulser bit that is 0 leaves its capacitor's bottom plate floating (circuits/pulser.spice);
when the bit turns on, the plate is grounded from whatever charge it held, and the first ramp of the
delay node carries that extra charge.

Fix: benches/char/tau.sp holds each code for two cycles and reads the second (within 1 % of the
third). The longer first pulse after a trim step is the pulser's behaviour in the chip too (one
cycle of up to 15 % more loop gain after each trim step); not changed here.

Run: the tau lines of params.txt from `signoff sim signoff/nossclk.toml blocks --corner typ` rise
with the code.
