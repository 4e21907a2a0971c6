* wireload - the drawn view of an estimated wire load: empty
*
* Ports: a b; parameter c (the schematic view's estimate, unused here).
* A drawn cell's extraction carries its real wiring, so its schematic for lvs holds no estimate
*   (lvs refuses ideal elements): signoff/sspd_cp.toml lists this file where signoff/nossclk.toml
*   lists circuits/wireload.spice.
.subckt wireload a b c=1f
.ends wireload
