# Layout: DRC errors between neighbouring PCells, met while drawing the cell

Each was met in the kit's KLayout deck (`signoff run ... --only drc` on a configuration of the cell
alone while it was drawn; the same check is `make layout && signoff run signoff/sspd_cp.toml --only
drc`), and each fix is in layout/sspd_cp.py.

1. **Seen:** EXTB.b (0.31) and Sal.b (0.42) between the bias resistors' segments at a 1.2 um pitch.
   **Cause:** each rppd PCell draws its EXTBlock and SalBlock 0.2 um beyond its 0.5 um body.
   **Fix:** segments 1.35 um apart (RPITCH).
2. **Seen:** pSD.b (0.31) between PMOS PCells side by side (the inverters' XJP and XKP, the pump's
   rows). **Cause:** each PMOS PCell draws its own pSD 0.18 um beyond its active in x and 0.3 um in
   y, which leaves gaps of 0.04 to 0.19 um. **Fix:** one pSD box over each PMOS row.
3. **Seen:** NW.d, NW.e and LU.a at the pump's top rail (an ntap), and NW.b1 (1.8) between the clock
   inverters' NWell and the input pair's, and between XVBP's and the PMOS mirror's. **Cause:** each
   PMOS PCell draws its own NWell only 0.31 um past its active, so the rail's ntap lay outside any
   NWell; and NWells not yet joined on vdd in metal count as different nets. **Fix:** one NWell over
   every PMOS of the pump above the axis and its rail, one over the pair's row, one over the
   inverters' PMOS; the three NWells' ties joined on vdd in Metal1 and Metal4.
4. **Seen:** TM1.b (1.64) between the coupling capacitor XCCP and the vb capacitor XCB, whose MIMs
   were 1.45 um apart. **Cause:** the cmim PCell's TopMetal1 plate is 0.22 um inside the MIM at 8 um,
   but 0.04 um outside it at 10 um (0.02 um at 5 um), so the plates were 1.63 um apart. **Fix:** the
   MIMs placed from the TopMetal1 plates' real edges (XCB is now two halves, further right).
5. **Seen:** Cnt.b (0.18) where an inverter's NMOS and PMOS gate bars meet on the axis. **Cause:** both
   PCells' gates got a poly bar with contacts, 0.1 um apart. **Fix:** the PMOS gets a plain poly
   bridge up to the NMOS's contacted bar.
6. **Seen:** M2.d (0.144 um2) at single-finger drains and at the middle pads of via stacks; M1.d (0.09)
   at short devices' drains. **Cause:** a lone via's pad is 0.2 x 0.29 um. **Fix:** such drain pads
   0.2 x 0.72 um, a 0.3 x 0.3 Metal1 pad under a short device's drain via, and the stacks' middle
   pads 0.38 um square.
7. **Seen:** M2.b / M3.b notches where a via stack lands on a horizontal bus next to another, and
   M1.b between a stack's pad and a strip of the same net 0.11 um away. **Cause:** a via pad long in
   y on a 0.2 um horizontal track. **Fix:** the lowest pad of each stack is oriented along the wire
   it lands on, and the small gaps to same-net strips are filled.
8. **Seen:** Sal.c, Sal.e and Cnt.g2 at XMB. **Cause:** XMB had been placed over XRF's lower segment
   on the axis. **Fix:** XMB moved right of XRF's ends, its source bar on the axis gnd bus.
