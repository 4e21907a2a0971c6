* nossclk_analog: the analog top of nossclk. It wires the leaf blocks as the block diagram of the
* README shows. It holds no device of its own but the supply feeds' sense resistors (below): every
* device is in a leaf block. It is included by decks (benches/loop.sp) and is never listed as a
* cell, so that a drawn leaf's extraction replaces its schematic beneath it.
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
*
* Supply feeds: every block instance takes vcc and vdd through 1 uohm sense resistors of its own
* group (vcc -> vcc_GROUP through Rpcc_GROUP, vdd -> vdd_GROUP through Rpdd_GROUP), so that a deck
* reads each group's supply current (ngspice: @r.xtop.rpcc_vco[i], positive into the block) and the
* power table of the datasheet comes from the simulation, not from a sum of estimates
* (benches/loop_power.sh, called by benches/loop.sh). The top draws about 10 mA, so no drop is
* over 10 nV: no node moves, and every block connection is as before. They are not 0 V sources:
* with a 0 V source in each feed the whole loop's operating point failed under KLU at typ, slow
* and fast (dynamic and true gmin stepping, source stepping and the transient op all failed),
* where the sense resistors solve as the top without feeds did
* (docs/notes/loop-power-feeds-operating-point.md). Nothing else in the top touches vcc or vdd, so
* the groups' currents add up to the top's vcc and vdd currents (the bench checks it).
* The enable pins that the top ties high (the bias block's en, the first divider's en, the clock
* divider's en) take their block's own vdd feed: gate current only, counted with their block.
*   bias     Xbias (vcc, vdd and its en). The bias currents ib_* that it hands to the other blocks
*            (50 uA each, sourced by its PMOS mirrors on vcc or vdd into each block's diode), and
*            vmid's divider, are part of the bias block's supply current, not of the block that
*            takes them
*   refbuf   Xrefbuf (vdd)
*   sspd_cp  Xsspd, the sampler and the pump (vcc, vdd)
*   pulser   Xpulser (vdd)
*   lockcmp  Xlock (vdd)
*   lpf      Xlpf (vdd: its hold divider and switch driver)
*   vco      Xvco (vcc) and its coil Xcoil (centre tap): the tank's current
*   div1     Xd1 (vcc; vdd for its en only): the first CML divider, on in lock
*   div23    Xd2 and Xd3 (vcc): the second and third CML dividers, off in lock
*   fbdiv    Xd4 (vdd): the helper's divider by 4 (div4_tspc) to fb_clk
*   clkdiv   Xdref (vdd, and its en): the logic's clock divider by 4 (div4_tspc)
*   pfd_dz   Xpfd (vdd)
*   fll_cp   Xfcp (vdd)
*   outbuf   Xob (vcc)

.subckt nossclk_analog ref_in outp outn clk fb_clk ss_win b0 b1 b2 b3 t0 t1 t2 t3 ss_en fll_en div_en hold vcc vdd gnd
* supply feeds, one group a block (see the header): 1 uohm, positive current into the block
Rpcc_bias vcc vcc_bias 1e-6
Rpdd_bias vdd vdd_bias 1e-6
Rpdd_refbuf vdd vdd_refbuf 1e-6
Rpcc_sspd vcc vcc_sspd 1e-6
Rpdd_sspd vdd vdd_sspd 1e-6
Rpdd_pulser vdd vdd_pulser 1e-6
Rpdd_lock vdd vdd_lock 1e-6
Rpdd_lpf vdd vdd_lpf 1e-6
Rpcc_vco vcc vcc_vco 1e-6
Rpcc_d1 vcc vcc_d1 1e-6
Rpdd_d1 vdd vdd_d1 1e-6
Rpcc_d23 vcc vcc_d23 1e-6
Rpdd_d4 vdd vdd_d4 1e-6
Rpdd_dref vdd vdd_dref 1e-6
Rpdd_pfd vdd vdd_pfd 1e-6
Rpdd_fcp vdd vdd_fcp 1e-6
Rpcc_ob vcc vcc_ob 1e-6
* bias: always on while the IP is powered; div_en cuts the second and third CML dividers' currents
Xbias vdd_bias div_en ib_vco ib_sf ib_cp ib_d1 ib_d2 ib_d3 ib_ob ib_fll vmid vcc_bias vdd_bias gnd bias
* reference path
Xrefbuf ref_in ref vdd_refbuf gnd refbuf
* sub-sampling detector and pump (one drawn cell), pulser, lock comparator
Xsspd tp tn ref pul pulb ctl sp sn ib_sf ib_cp vcc_sspd vdd_sspd gnd sspd_cp
Xpulser ref ss_en t0 t1 t2 t3 pul pulb vdd_pulser gnd pulser
Xlock sp sn ref ss_win vdd_lock gnd lockcmp
* loop filter
Xlpf ctl hold vdd_lpf gnd lpf
* oscillator and its coil (centre tap on vcc)
Xvco ctl b0 b1 b2 b3 tp tn ib_vco vcc_vco gnd vco
Xcoil tp tn vcc_vco gnd coil
* helper loop: /2 /2 /2 (CML), /4 (TSPC), dead-zone PFD, helper pump. The first divider stays on
* (en at vdd, ib_d1 not cut): it is the tank's load, which must not change when div_en falls in lock
Xd1 tp tn d1p d1n vdd_d1 ib_d1 vcc_d1 gnd div2_cml
Xd2 d1p d1n d2p d2n div_en ib_d2 vcc_d23 gnd div2_cml
Xd3 d2p d2n d3p d3n div_en ib_d3 vcc_d23 gnd div2_cml
Xd4 d3p d3n fb_clk div_en vdd_d4 gnd div4_tspc
Xpfd ref fb_clk fll_en up dn vdd_pfd gnd pfd_dz
Xfcp up dn fll_en ctl ib_fll vdd_fcp gnd fll_cp
* the logic's clock: the buffered reference divided by 4 (always on)
Xdref ref vmid clk vdd_dref vdd_dref gnd div4_tspc
* output buffer
Xob tp tn outp outn ib_ob vcc_ob gnd outbuf
.ends nossclk_analog
