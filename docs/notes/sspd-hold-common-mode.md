# sampler: held common mode pulled below the interface range by charge injection

**Seen.** With a 4 um then 10 um NMOS switch and a hold node of 10 to 15 fF, the held common mode at
the pulse (sp_cm_v) was 0.13 V at typical and 0.04 V at slow (`signoff sim signoff/nossclk.toml sspd
--corner slow --samples 0`); the interface asks for 0.2 to 0.8 V, and the slow pump Gm fell to 8 uS.

**Cause.** The channel charge released when the switch opens goes half into the hold node; at these
overdrives about 1 fC, 0.1 to 0.2 V on 13 fF. The product of injected step and track time constant is
fixed by L^2/mu for one switch, so the fast track the timing needs comes with a large step.

**Fix.** Half-size dummy switches (source and drain on the hold node) driven by clkd, an inverted and
slightly later copy of clkb, so they turn on just after the main switch has opened and take the charge
back. The held common mode is now 0.25 to 0.30 V at the three corners.
