* vco: 10 GHz LC oscillator core of nossclk (the coil is circuits/coil.spice, outside this cell)
*
* Ports: ctl b0 b1 b2 b3 tp tn ib vcc gnd
*   ctl     varactor control, 0.2 to 1.0 V usable, Kvco > 0 (frequency rises with ctl)
*   b0..b3  bank code, CMOS 0/vdd from the logic, b0 the least step; code 0 is the top band
*   tp, tn  tank (the coil's a and b); common mode = vcc through the coil's centre tap
*   ib      50 uA bias input (sunk by a diode-connected lv NMOS; the node sits at 0.33 to 0.34 V)
*
* Topology: cross-coupled npn13G2 pair (Nx=4 each) on the tank, each base driven from the opposite
*   collector through a capacitive divider (40 fF coupling, 40 fF to gnd) and biased at vb through
*   10 kohm rppd; lv NMOS tail mirrored from ib, with segments switched in by b0..b3 to hold the
*   amplitude over the bands. A 4-bit binary cap_cmim bank (cap - hv NMOS switch - cap, the switch
*   nodes biased through 20 kohm rppd from the bit's inverted level) with vcc-level sg13_hv
*   inverters on each bit, and a two-section sg13_hv_nmos varactor (gates on the tank, source/drain
*   on ctl): section A DC-coupled (gate at vcc), section B coupled through 60 fF and biased at vg.
*
* Sizes and reasons:
*   xmr (2 units of 10u/1u lv NMOS): the 50 uA reference diode; L = 1 um for mirror accuracy.
*   xmt 39 units (0.99 mA, about 25 uA a unit) fixed tail; xmt0..xmt3 1.5/3/6/12 units switched by
*     b0..b3 through lv NMOS switches xst*, so the tail rises to about 1.56 mA at code 15,
*     where the coil's Q is lower and the closed switches add loss; it holds the amplitude to 0.76..0.89 V over the bands at typ and
*     keeps the amplitude-to-frequency conversion from enlarging the major code steps.
*   xq1, xq2 npn13G2 Nx=4: about 0.4 to 0.7 mA each on average, well below the peak-fT density.
*   xcc*/xcs* 40 fF + 40 fF (5.11 um squares): about 0.4 of the tank swing reaches the bases, enough
*     to switch the pair fully at 0.6 V and little enough to keep the HBTs out of saturation.
*   xrb0/xrb3 bias string (xmb, 2 units, about 50 uA plus the base currents): vb = vcc - 0.19 to 0.22 V (base bias; the common
*     emitter then sits at 0.48 to 0.53 V, headroom for the tail), vg = vcc - 0.51 to 0.57 V.
*   xva*/xvb* sg13_hv_nmos 3u/0.8u ng=2 a side in each section: section A's threshold step lies at
*     the top of the ctl range and section B's (gate at vg) at the bottom, so the local gain inside
*     a band stays within about 1.6x; the size sets a band about 1.5 to 1.9 LSB steps wide.
*   bank unit: 13 fF cap_cmim a side (2.89 um square) with a 40.5 um hv NMOS switch (about 74 ohm,
*     Q of the closed branch about 34; off-state drain capacitance about 1.2 times the cap), bit k =
*     2^k units; bits 0, 1, 2 are 5 %, 2.5 %, 1.25 % larger to make up for the parasitics that do not
*     scale with the bit. Switch gates at vcc (1.5 V) from the hv inverters for lower on-resistance.
*   xcf 22 fF cap_cmim between tp and tn: fixed capacitance that puts the top band at 10.7 GHz.
*   pull resistors xrp*/xrn* 20 kohm: keep the open switch's nodes at vcc (junctions reverse biased
*     under the swing) and the closed ones at 0 V, with negligible loss at 10 GHz.
* Estimated wire load: cw_tp, cw_tn 23 fF each: 8 fF of tank wiring from the core to the bank and
*   the varactor inside the cell, and 15 fF of the tank's route to the sampler, the first divider
*   and the output buffer (about 150 um a side). The route is the tank's long net; it is carried
*   here so that the vco bench (which loads the tank with the real next stages) and the whole loop
*   see the same tank.
* Bias: ib = 50 uA in; vcc supply; b0..b3 static CMOS levels; ctl from the loop filter.
*   Supply current at the operating point, typ: 1.04 mA at code 0, 1.37 mA at code 9, plus ib.
*
* Simulated: bench benches/vco.sp ("vco"), coil 1.5 nH (Q 10 at 10 GHz), tank loads of 70 fF a side,
*   every band at ctl = 0.2, 0.4, 0.6, 0.8, 1.0 V (80 transients from a 60 fC kick), plus start-up from a
*   0.6 fC kick at both ends of the range. Runs in build/signoff/vco.sim.vco/spec/vco/CORNER/.
*                          typ      slow     fast
*   band_low_ghz (0.2 V)   9.306    8.985    9.648   (row: at most 9.8)
*   band_high_ghz (1.0 V)  10.737   10.419   11.047  (row: at least 10.2)
*   overlap_pct            90.3     48.6     114.0   (row: at least 30; least pair touching 9.8-10.2)
*   overlap, all pairs     87.7     46.5     114.0
*   Kvco local (0.2 V)     136-280  66-245   155-339  MHz/V
*   Kvco band mean         165-250  133-201  182-278  MHz/V (f(1.0) - f(0.2)) / 0.8 V
*   amplitude (diff peak)  0.76-0.89 0.60-0.62 0.89-1.14 V
*   forward Vbc, largest   0.38     0.18     0.57   V
*   power (vcc, incl. ib)  2.59     2.34     2.93   mW (largest band)
*   start-up to 90 %       2.0      3.6      1.4    ns (0.6 fC kick, slower band end)
*   Not met: the amplitude exceeds 1.0 V at fast in codes 6 to 15 (up to 1.14 V; there the collector
*   peaks near 2.15 V and Vce reaches about 1.65 V, at the model's vce_max of 1.6 V), and the local
*   Kvco leaves 100-250 MHz/V at the ends of the range (the top segment at slow falls to 66 MHz/V,
*   the middle of the top bands at fast reaches 339 MHz/V); the band means exceed 250 at fast only.
.subckt vco ctl b0 b1 b2 b3 tp tn ib vcc gnd
* ---- bias: ib (50 uA in) into a diode-connected lv NMOS; mirrors for the tail and the base bias
xmr ib ib gnd gnd sg13_lv_nmos w=10u l=1u ng=2 m=2
* tail: 39 units always on, and 1.5, 3, 6, 12 units (5 um halves) switched in by b0..b3 (amplitude levelling)
xmt e ib gnd gnd sg13_lv_nmos w=10u l=1u ng=2 m=39
xmt0 d0 ib gnd gnd sg13_lv_nmos w=5u l=1u ng=1 m=3
xmt1 d1 ib gnd gnd sg13_lv_nmos w=5u l=1u ng=1 m=6
xmt2 d2 ib gnd gnd sg13_lv_nmos w=5u l=1u ng=1 m=12
xmt3 d3 ib gnd gnd sg13_lv_nmos w=5u l=1u ng=1 m=24
xst0 e b0 d0 gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xst1 e b1 d1 gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=2
xst2 e b2 d2 gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=4
xst3 e b3 d3 gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=8
xmb vg ib gnd gnd sg13_lv_nmos w=10u l=1u ng=2 m=2
xrb0 vcc vb gnd rppd w=1u l=12.7u
xrb3 vb vg gnd rppd w=1u l=21.5u
* ---- core: cross-coupled npn13G2 pair, bases coupled through cap_cmim, biased from vb
xq1 tp bp1 e gnd npn13G2 Nx=4
xq2 tn bp2 e gnd npn13G2 Nx=4
xcc1 tn bp1 cap_cmim w=5.11u l=5.11u
xcc2 tp bp2 cap_cmim w=5.11u l=5.11u
xcs1 bp1 gnd cap_cmim w=5.11u l=5.11u
xcs2 bp2 gnd cap_cmim w=5.11u l=5.11u
xrq1 bp1 vb gnd rppd w=0.5u l=19u
xrq2 bp2 vb gnd rppd w=0.5u l=19u
* ---- varactor: sg13_hv_nmos, gate on the tank, source and drain on ctl
* section A: gates on the tank (DC at vcc)
xva1 ctl tp ctl gnd sg13_hv_nmos w=3u l=0.8u ng=2
xva2 ctl tn ctl gnd sg13_hv_nmos w=3u l=0.8u ng=2
* section B: gates coupled through cap_cmim, biased at vg (vcc - 0.51 to 0.57 V)
xcg1 tp gv1 cap_cmim w=6.27u l=6.27u
xcg2 tn gv2 cap_cmim w=6.27u l=6.27u
xrg1 gv1 vg gnd rppd w=0.5u l=38u
xrg2 gv2 vg gnd rppd w=0.5u l=38u
xvb1 ctl gv1 ctl gnd sg13_hv_nmos w=3u l=0.8u ng=2
xvb2 ctl gv2 ctl gnd sg13_hv_nmos w=3u l=0.8u ng=2
* ---- bank: 4 binary bits; bit k = 2^k unit cells of (cap, hv switch, cap), unit cap 13 fF a side
* buffers on vcc: bbK = not bK (bias of the switch nodes through rppd), bsK = bK at vcc level (gate)
xn1_0 bb0 b0 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp1_0 bb0 b0 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xn2_0 bs0 bb0 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp2_0 bs0 bb0 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xcp0 tp xp0 cap_cmim w=2.96u l=2.96u m=1
xcn0 tn xn0 cap_cmim w=2.96u l=2.96u m=1
xsw0 xp0 bs0 xn0 gnd sg13_hv_nmos w=42.5u l=0.45u ng=6 m=1
xrp0 xp0 bb0 gnd rppd w=0.5u l=38u
xrn0 xn0 bb0 gnd rppd w=0.5u l=38u
xn1_1 bb1 b1 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp1_1 bb1 b1 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xn2_1 bs1 bb1 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp2_1 bs1 bb1 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xcp1 tp xp1 cap_cmim w=2.926u l=2.926u m=2
xcn1 tn xn1 cap_cmim w=2.926u l=2.926u m=2
xsw1 xp1 bs1 xn1 gnd sg13_hv_nmos w=41.5u l=0.45u ng=6 m=2
xrp1 xp1 bb1 gnd rppd w=0.5u l=38u
xrn1 xn1 bb1 gnd rppd w=0.5u l=38u
xn1_2 bb2 b2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp1_2 bb2 b2 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xn2_2 bs2 bb2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp2_2 bs2 bb2 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xcp2 tp xp2 cap_cmim w=2.908u l=2.908u m=4
xcn2 tn xn2 cap_cmim w=2.908u l=2.908u m=4
xsw2 xp2 bs2 xn2 gnd sg13_hv_nmos w=41u l=0.45u ng=6 m=4
xrp2 xp2 bb2 gnd rppd w=0.5u l=38u
xrn2 xn2 bb2 gnd rppd w=0.5u l=38u
xn1_3 bb3 b3 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp1_3 bb3 b3 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xn2_3 bs3 bb3 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp2_3 bs3 bb3 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xcp3 tp xp3 cap_cmim w=2.89u l=2.89u m=8
xcn3 tn xn3 cap_cmim w=2.89u l=2.89u m=8
xsw3 xp3 bs3 xn3 gnd sg13_hv_nmos w=40.5u l=0.45u ng=6 m=8
xrp3 xp3 bb3 gnd rppd w=0.5u l=38u
xrn3 xn3 bb3 gnd rppd w=0.5u l=38u
* fixed differential capacitance that sets the top band at about 10.8 GHz
xcf tp tn cap_cmim w=3.8u l=3.8u
cw_tp tp gnd 23f
cw_tn tn gnd 23f
.ends vco
