# The output buffer's bench never used vdd

Seen: CI's `signoff run` refused the rows duty_cycle and duty_cycle_stretch: "the deck of bench
outbuf never uses {vdd}, which this row or its corners set". The buffer runs from vcc alone, and
its bench fed ib from an ideal 50 uA source, so the corner's vdd reached nothing in the deck.

Fix: the bench takes ib from the real bias block, which runs on vcc and vdd as in the IP (its own
vcc source, so that the buffer's power is still its own); the bench's cells are outbuf and bias.
Run: signoff sim signoff/nossclk.toml outbuf --corner typ (10 samples): duty 49.76 to 50.27 %.
