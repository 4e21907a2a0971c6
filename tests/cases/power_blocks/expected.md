Power in lock of each block group, from the whole transistor loop at typ: the loop bench's lock
pass (benches/loop.sh), each group's mean supply current from vcc and vdd times its supply over the
last 10 reference cycles of the run stopped at 59 cycles after the enable (from 1.95e-07 to
2.27e-07 s: helper off, second and third dividers off), each group fed through sense resistors of its
own in the analog top (circuits/nossclk_analog.spice, whose header lists them; benches/loop_power.sh).
Simulated, not a sum of estimates. The share is of the row power, the same run's power from both
supplies in lock.

Run: `signoff run signoff/nossclk.toml`, folder tests/cases/power_blocks/run, file tests/cases/power_blocks/run/spec/loop/typ/lock_power.txt. Source (the run's cells.spice): the extracted loop: sampler and pump (sspd_cp) extracted by the project, every other block from its schematic (with its estimated wire loads).

| group | blocks | power (mW) | share |
|---|---|---|---|
| bias | bias: the current reference, with the 50 uA ib_* currents that it hands to the other blocks and its vmid divider | 0.57 | 3.5 % |
| refbuf | refbuf: the reference buffer | 0.24 | 1.5 % |
| sspd_cp | sspd_cp: the sampler and the pump | 2.1 | 13.1 % |
| pulser | pulser: the pump pulse | 0.12 | 0.7 % |
| lockcmp | lockcmp: the lock comparator | 0.06 | 0.4 % |
| lpf | lpf: the loop filter (its hold divider and switch driver; hold low) | 0.0012 | 0.0 % |
| vco | vco with its coil: the oscillator and its tank | 8.062 | 50.1 % |
| div1 | div2_cml, the first: the tank's load, on in lock | 1.8 | 11.2 % |
| div23 | div2_cml, the second and third (div_en low) | 0.00015 | 0.0 % |
| fbdiv | div4_tspc to fb_clk, the helper's divider (div_en low) | 0.0024 | 0.0 % |
| clkdiv | div4_tspc to clk, the logic's clock (on) | 0.12 | 0.7 % |
| pfd_dz | pfd_dz: the helper's PFD (fll_en low) | 0.00012 | 0.0 % |
| fll_cp | fll_cp: the helper's pump (fll_en low) | 0.0012 | 0.0 % |
| outbuf | outbuf: the 10 GHz CML output buffer | 3 | 18.7 % |
| sum of the groups | | 16.08 | 100.0 % |
| power (row power at typ: the supplies' currents) | | 16.08 | 100.0 % |
