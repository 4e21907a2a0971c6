# fll_cp: two clamp diodes on one dummy node formed a supply path

**Seen.** The first cut steered both sources into one dummy node held between an NMOS diode to
gnd and a PMOS diode to vdd. With en low (both sources off) the pump still drew 58 uA
(off_power_uw 69 at typ) and the dummy node sat at 0.57 V (bench fll_cp, typ, first cut).

**Cause.** An NMOS diode and a PMOS diode in series across vdd conduct as soon as
Vtn + |Vtp| < vdd, which holds at every corner of this kit: the clamp was a static path, whatever
the sources did.

**Fix.** The diodes are gone. The dummy node is now held at out by a unity-gain buffer whose
output stages draw only from the sources' currents and their own mirrors, all of which stop with
en low (docs/notes/fll_cp-dummy-level.md): off_power_uw 0.03 at typ, 0.42 at slow.
