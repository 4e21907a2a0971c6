* nossclk_analog: the analog top of nossclk. It wires the leaf blocks as the block diagram of the
* README shows. It holds no device of its own: every device is in a leaf block. It is included by
* decks (benches/loop.sp) and is never listed as a cell, so that a drawn leaf's extraction replaces
* its schematic beneath it.
*
* Ports: ref_in outp outn clk fb_clk ss_win b0 b1 b2 b3 t0 t1 t2 t3 ss_en fll_en div_en hold vcc vdd gnd
*   ref_in       reference input (a 50 ohm source outside)
*   outp, outn   10 GHz CML clock to the serializer
*   clk          fref/4, the logic's clock
*   fb_clk       fvco/32, the logic's frequency count input (also the helper PFD's fb)
*   ss_win       the lock comparator's output: 1 while the held error is outside the lock window
*   b0..b3       bank code; t0..t3 pulse-width trim; ss_en, fll_en, div_en, hold from the logic
*
* Internal nets: ref (buffered reference), tp/tn (tank), sp/sn (held samples), pul/pulb (pump
* pulse), ctl (filter node), d1p/d1n, d2p/d2n, d3p/d3n (CML divider chain), up/dn (helper PFD),
* ib_* (bias currents), vmid (a vdd/2 reference from the bias block).
* Estimated wire loads belong to the leaf blocks' header comments and netlists.

.subckt nossclk_analog ref_in outp outn clk fb_clk ss_win b0 b1 b2 b3 t0 t1 t2 t3 ss_en fll_en div_en hold vcc vdd gnd
* bias: always on while the IP is powered; div_en cuts the second and third CML dividers' currents
Xbias vdd div_en ib_vco ib_sf ib_cp ib_d1 ib_d2 ib_d3 ib_ob ib_fll vmid vcc vdd gnd bias
* reference path
Xrefbuf ref_in ref vdd gnd refbuf
* sub-sampling detector and pump (one drawn cell), pulser, lock comparator
Xsspd tp tn ref pul pulb ctl sp sn ib_sf ib_cp vcc vdd gnd sspd_cp
Xpulser ref ss_en t0 t1 t2 t3 pul pulb vdd gnd pulser
Xlock sp sn ref ss_win vdd gnd lockcmp
* loop filter
Xlpf ctl hold vdd gnd lpf
* oscillator and its coil (centre tap on vcc)
Xvco ctl b0 b1 b2 b3 tp tn ib_vco vcc gnd vco
Xcoil tp tn vcc gnd coil
* helper loop: /2 /2 /2 (CML), /4 (TSPC), dead-zone PFD, helper pump. The first divider stays on
* (en at vdd, ib_d1 not cut): it is the tank's load, which must not change when div_en falls in lock
Xd1 tp tn d1p d1n vdd ib_d1 vcc gnd div2_cml
Xd2 d1p d1n d2p d2n div_en ib_d2 vcc gnd div2_cml
Xd3 d2p d2n d3p d3n div_en ib_d3 vcc gnd div2_cml
Xd4 d3p d3n fb_clk div_en vdd gnd div4_tspc
Xpfd ref fb_clk fll_en up dn vdd gnd pfd_dz
Xfcp up dn fll_en ctl ib_fll vdd gnd fll_cp
* the logic's clock: the buffered reference divided by 4 (always on)
Xdref ref vmid clk vdd vdd gnd div4_tspc
* output buffer
Xob tp tn outp outn ib_ob vcc gnd outbuf
.ends nossclk_analog
