* pfd_dz: three-state PFD with a dead zone, for the frequency-locked helper loop of nossclk
*
* Ports: ref fb en up dn vdd gnd
*   ref  CMOS reference clock (refbuf output), fref, 50 % duty, edges about 20 ps
*   fb   CMOS divider output (div4_tspc), fvco/32, near 50 % duty, edges about 40 ps
*   en   CMOS enable (fll_en): low clears every flip-flop (the raw ones upr and dnr too), so up and
*        dn stay low and the PFD starts from its idle state, with no pairing, when en rises
*   up   CMOS pulse: fb lags ref by more than the dead zone (oscillator slow: raise ctl)
*   dn   CMOS pulse: fb leads ref by more than the dead zone (oscillator fast: lower ctl)
*   vdd  1.2 V, gnd
*
* Topology (after "A Low Noise Sub-Sampling PLL in Which Divider Noise is Eliminated and PD/CP
* Noise is Not Multiplied by N^2", Section IV-B, Fig. 12):
*   - Three-state PFD: two rising-edge flip-flops (D = 1) clocked by ref and fb give the raw
*     outputs upr and dnr; the reset r = (upr and dnr) or not en is taken through a NOR (of the
*     complements upb, dnb: x0 = upr and dnr), a NOR of x0 with the complement of en and an
*     inverter: the two gates after the AND are the delay in the reset path, so that both raw
*     outputs reach the rails before the reset. With en low r is held high, so a flip-flop left set
*     by the operating point or by the last cycle before the helper was shut off is cleared: a
*     three-state PFD keeps the pairing it starts in, and a stale upr (seen set at the operating
*     point at typ, slow and fast) would pair each fb edge with the wrong ref edge once en rises.
*   - Dead zone: two more flip-flops (D = 1) are clocked by the FALLING edges of ref (for up) and
*     of fb (for dn), through three inverters, half a period after the rising edges. Each is held
*     in reset outside its window: the lag window upr and not dnr (rsu = NAND(upr, dnb, en)) and
*     the fb-leads window dnr and not upr (rsd = NAND(dnr, upb, en)). So up is set only if the lag
*     window is still open half a reference period after it opened, i.e. only for a lag beyond
*     about Tref/2, and it ends when the window closes at the fb edge: the up pulse is
*     (lag - dead zone + 0.07 to 0.14 ns) wide, growing 1 ns per ns. Within +-Tref/2 neither output
*     moves. A frequency error gives pulses on the right output on each cycle whose phase error
*     lies beyond the dead zone (and a steady level once the PFD holds its state over cycles).
*     The window's end reaches the output flip-flop's reset through two gates (dnb, the NAND3),
*     the sampling edge through three inverters: the dead zone sits 0 to 70 ps beyond
*     Tref/2. It scales with the input duty: Tref x duty(ref) for lag, Tfb x duty(fb) for lead.
*   - Outputs: two inverters each, the second sized for 20 fF (switch gate and wire).
*   - Flip-flop cell pfd_dz_pfdff (8 devices, all four flip-flops): node a is charged while clk
*     is low and r is low, and pulled low by r; qb is pulled low when clk rises with a high (set)
*     and pulled high when a falls (reset); q = not qb. A reset released while clk is still high
*     leaves a low, so q stays low until the next rising edge (the three-state PFD behaviour).
*     The pull-ups and pull-downs of a and qb are driven by complementary gates, never ratioed.
*     Dynamic nodes: a and qb float for at most half a period of clk while the clocks run (both
*     hold at 125 C in the slow run below). With en low every node is driven. With en high and a
*     clock stopped for long (microseconds), the floating nodes are not guaranteed: en must fall
*     when the divider stops (the logic's helper shut-off drops fll_en with div_en).
*   - Re-arming: the reset loop (fb edge to r released) takes 0.39 ns at typ and 0.55 ns at the
*     slow corner (rearm_ns); at the sweep's 2.4 ns lag (Tref - 0.74 ns at slow) the PFD takes
*     the next ref edge in every cycle.
*
* Sizes (sg13_lv only: no device sees more than vdd = 1.26 V):
*   - Gates n 0.3u to 0.6u, p 0.6u to 1.2u, l 0.13u: at fref = 312.5 MHz each gate needs tens
*     of ps; small gates keep the input load low (about 3 fF on ref and on fb) and the power at
*     tens of uW. p twice n (NOR2 p 1.0u in its stack) for near-symmetric edges.
*   - Flip-flop: a-node devices 0.6u; qb stack n 0.8u (two in series) against p 0.8u, for a
*     set delay of one gate; its output inverter n 0.4u / p 0.8u.
*   - NAND3 0.6u (three in series) so that the window's end reaches the reset in one gate delay.
*   - Reset driver n 0.6u / p 1.2u; output drivers n 0.6u / p 1.2u for edges of about 40 ps into
*     20 fF.
*
* Estimated wire loads: r runs to the two PFD flip-flops, about 20 um: cw_r 2 fF; up and dn run
*   to fll_cp, about 80 um: cw_up, cw_dn 10 fF. Every other net is local to a gate pair (under
*   10 um).
* Bias: none (CMOS logic on vdd). Power about 33 uW at typ with both clocks running.
* Devices: 78 (sg13_lv_nmos and sg13_lv_pmos).
*
* Figures: bench pfd_dz (benches/pfd_dz.sp) at typ, slow and fast; docs/datasheet.md (generated).
*   Targets: dead zone Tref/2 to Tref/2 + 70 ps either way at every corner, no pulse inside it and no
*   wrong-sign pulse anywhere, pulse width growing 1 ns per ns beyond it, tens of uW.

* ---- static CMOS gates ----
.subckt pfd_dz_inv a y vdd gnd wn=0.3u wp=0.6u lch=0.13u
XMn y a gnd gnd sg13_lv_nmos w={wn} l={lch} ng=1 m=1
XMp y a vdd vdd sg13_lv_pmos w={wp} l={lch} ng=1 m=1
.ends pfd_dz_inv

.subckt pfd_dz_nor2 a b y vdd gnd
XMn1 y a gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMn2 y b gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMp1 y a p1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMp2 p1 b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends pfd_dz_nor2

.subckt pfd_dz_nand3 a b c y vdd gnd
XMn1 y a n1 gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMn2 n1 b n2 gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMn3 n2 c gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMp3 y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends pfd_dz_nand3

* ---- the three-state PFD's rising-edge flip-flop (D = 1) with reset r ----
* a: charged high while clk is low and r is low; pulled low by r.
* qb: pulled low when clk rises with a high (the edge sets q); pulled high when a falls (reset).
* A reset released while clk is still high leaves a low, so q stays low until the next rising edge.
* Each node is driven at least every half period of clk (a and qb float for at most Tref/2).
.subckt pfd_dz_pfdff clk r q qb vdd gnd
XMpa1 pa clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMpa2 a r pa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMna a r gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMpq qb a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMnq1 qb clk nq gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMnq2 nq a gnd gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
Xo qb q vdd gnd pfd_dz_inv wn=0.4u wp=0.8u
.ends pfd_dz_pfdff

* ---- the block ----
.subckt pfd_dz ref fb en up dn vdd gnd
Xie1 en enb vdd gnd pfd_dz_inv
Xie2 enb eni vdd gnd pfd_dz_inv
* three-state PFD: raw outputs upr (upb) and dnr (dnb)
Xfu ref r upr upb vdd gnd pfd_dz_pfdff
Xfd fb r dnr dnb vdd gnd pfd_dz_pfdff
* reset: x0 = upr and dnr, then a NOR with enb and an inverter (the delay in the reset path, two
* gates after the AND): r = (upr and dnr) or not en, so en low clears every flip-flop. enb is en
* through one inverter; the dead-zone gates take eni, through two.
Xra upb dnb x0 vdd gnd pfd_dz_nor2
Xrn x0 enb rn vdd gnd pfd_dz_nor2
Xri rn r vdd gnd pfd_dz_inv wn=0.6u wp=1.2u
cw_r r gnd 2f
* dead zone: the lag window is upr and not dnr, the fb-leads window dnr and not upr. Each output
* flip-flop (D = 1) is clocked by the falling edge of its input (three inverters) and held in reset
* outside its window: rsu = not(upr and dnb and en), rsd = not(dnr and upb and en). So up is set
* half a reference period after the window opened only if the window is still open, and it ends
* when the window closes (the fb edge): up is (lag - dead zone + 0.07 to 0.14 ns) wide, and never
* set within the dead zone. The window's end passes two gates (dnb, the NAND3) before it reaches
* the flip-flop's reset, the sampling edge three inverters: the dead zone sits 0 to 70 ps beyond
* Tref/2.
Xsu1 upr dnb eni rsu vdd gnd pfd_dz_nand3
Xsd1 dnr upb eni rsd vdd gnd pfd_dz_nand3
Xcu1 ref rfa vdd gnd pfd_dz_inv
Xcu2 rfa rfb vdd gnd pfd_dz_inv
Xcu3 rfb rfc vdd gnd pfd_dz_inv
Xcd1 fb ffa vdd gnd pfd_dz_inv
Xcd2 ffa ffb vdd gnd pfd_dz_inv
Xcd3 ffb ffc vdd gnd pfd_dz_inv
Xsu rfc rsu qu qub vdd gnd pfd_dz_pfdff
Xsd ffc rsd qd qdb vdd gnd pfd_dz_pfdff
* output drivers (20 fF each: the helper pump's switch gate and its wire)
Xou1 qu quc vdd gnd pfd_dz_inv
Xou2 quc up vdd gnd pfd_dz_inv wn=0.6u wp=1.2u
Xod1 qd qdc vdd gnd pfd_dz_inv
Xod2 qdc dn vdd gnd pfd_dz_inv wn=0.6u wp=1.2u
* the output wires to fll_cp
cw_up up gnd 10f
cw_dn dn gnd 10f
.ends pfd_dz
