* wireload - an estimated wire load of a block that is not drawn yet (schematic view)
*
* Ports: a b (the net and its return, gnd); parameter c, the estimate.
* An ideal capacitor: the specification asks for schematics simulated with estimated wire loads,
*   and a wire is not a device of the kit. Blocks place one instance Xcw_NET on each net whose
*   wiring they estimate, with the estimate and its reason in their header.
* Views: this file in the schematic's simulations (signoff/nossclk.toml); for a drawn cell,
*   circuits/wireload_drawn.spice, where the subcircuit is empty, because the drawn cell's
*   extraction carries its wiring and lvs compares its devices alone (signoff/sspd_cp.toml).
.subckt wireload a b c=1f
Cw a b {c}
.ends wireload
