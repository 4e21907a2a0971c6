* div2_cml - npn13G2 CML master-slave divide-by-2 with emitter followers, on vcc (1.5 V)
*
* Ports: ip in (clock in: the tank, or the previous cell's op/on), op on (divided output, CML),
*        en (CMOS, vdd level: low turns the cell off), ib (50 uA bias current in), vcc, gnd.
*
* Topology
*   Two HBT CML latches (master, slave), each a data pair and a cross-coupled hold pair with rppd
*   loads to vcc, collectors coupled directly. 1.5 V leaves no room for a second HBT level under
*   them, so the clock steers each latch's tail through an lv NMOS pair (the data pair's tail on one
*   side, the hold pair's on the other) above an lv NMOS current source mirrored from ib. Master
*   tracks while ip is high, slave while in is high; the master's data is the slave's inverted
*   output, so the slave toggles once a clock cycle. Emitter followers on the slave outputs drive
*   op/on. The clock is AC-coupled (cap_cmim) onto the switch gates and biased there through rppd
*   from a node g, so the input takes any common mode (tank at vcc, followers at about 0.55 V).
*   g is a diode-connected replica of a switch (same current density) above an rppd level shift,
*   fed from vcc through rppd: the switches' common source then sits about 0.15 to 0.2 V above
*   ground, just what the tails need, and g follows the NMOS threshold over corners.
*   en: an hv inverter (its output enb swings to vcc) drives an hv pull-down on ib (every mirror
*   off), an hv PMOS that opens the g replica's supply and an lv switch (on en) that opens its foot.
*   With en low an hv follower from vcc, through two lv diodes, holds g at 0.55 to 0.73 V with no
*   DC current, so the tank, still coupled onto the gates, never puts more than 1.32 V across an lv
*   device (the unbiased latch emitters float to about 1.1 to 1.2 V).
*
* Sizes and why
*   XMref 2u/0.26u: 25 uA/um at 50 uA, ib pin at 0.52 to 0.58 V; L = 0.26u for matching and
*     output resistance of the mirrors.
*   ib filter: the mirrors' gates gb hang on the diode through XRf (rppd 0.5u x 19u, about
*     10 kohm) with XCf (cap_cmim 18.2u x 18.2u, 0.5 pF) and their own 0.15 pF to gnd: the tails'
*     and followers' RF, coupled through their Cgd, stays on gb (a few % of it) and the ib line
*     sees 40 dB less again, so that no RF reaches the bias block's mirror. Time constant about
*     7 ns; no DC flows in XRf.
*   XMm3/XMs3 18u/0.26u (x9, 0.45 mA nominal; about 0.42 mA at their 0.15 to 0.2 V drain): latch
*     swing I*R of about 0.4 V into 0.96 kohm.
*   XRm*/XRs* rppd 0.5u x 1.6u (0.96 kohm typ): about 0.4 V swing; the forward base-collector
*     voltage of the latch HBTs stays near 0.4 V at 125 C (vbc_max_v; more at -40 C, where the
*     junction is farther from conduction). Tau about 20 ps.
*   Latch and follower npn13G2 Nx=1: 0.2 to 0.45 mA, far under the model's 3 mA a unit, least
*     capacitance; the cell divides from 3 to 16 GHz at every corner.
*   Clock switches 6u/0.13u: minimum L for speed; W balances the tank load (20 fF a side at most:
*     19.6 to 20.0 fF small-signal at balance, 18 fF large-signal at 10 GHz) against the overdrive
*     the interstage swing must steer (about 0.2 V at balance).
*   XCp/XCn cap_cmim 9u x 9u (121 fF): 0.87 of the input swing reaches the gates; with XRbp/XRbn
*     (rppd 0.5u x 38u, about 19 kohm) the high-pass corner is about 60 MHz, far under 2.5 GHz.
*   XMg 0.6u/0.13u at about 18 uA: the switches' current density at balance (0.225 mA in 6u);
*     XRs rppd 0.5u x 19u (about 9.5 kohm) adds the 0.17 V the tails need; XRg rppd 0.5u x 68u
*     (about 34 kohm) sets the 18 uA from vcc (16 to 24 uA over vcc and rppd corners).
*   Followers' sinks XMf1/XMf2 6u/0.26u (x3, 0.15 mA): drive the next cell's input (about 20 fF
*     with wiring) or the converter's 20 fF at 5 GHz with 0.3 to 0.38 V swing.
*   en devices: hv inverter XPi 1u/0.45u, XNi 0.5u/0.45u (enb reaches vcc, so hv); XNoff hv
*     2u/0.45u sinks the 50 uA at about 0.1 V, under every mirror's threshold; XPg hv 2u/0.45u;
*     XMen lv 2u/0.13u (gate at vdd level); XNgon hv 0.5u/0.45u with XMgd/XMgd2 lv 0.5u/0.13u.
*   Every device that can see vcc or the tank across two terminals (inverter, enb gates, XNgon's
*     drain) is hv or npn13G2; lv devices must stay within 1.32 V (lv_max_v): with a 0.8 V peak
*     tank the largest is vdd itself (XMen's gate) at every corner, but the enabled first cell
*     reaches 1.33 V at the fast corner with a 1.18 V peak tank, so the tank's amplitude control
*     must keep it well under that there.
*
* Estimated wire loads (ideal C, cw_*, for a cell of about 30 x 40 um; remove when extracted)
*   cw_gp, cw_gn 3 fF: each clock line runs to four switch gates (master and slave).
*   cw_mq, cw_mqb 2 fF: master collectors to the slave's data pair.
*   cw_sq, cw_sqb 3 fF: slave collectors to the master's data pair, own hold pair and followers.
*   cw_op, cw_on 5 fF: output to the next cell or the converter (short run between cells).
*
* Bias: ib = 50 uA in (bias convention), sunk by XMref; about 1 mA from vcc a cell. With en low
*   the cell's own vcc current is leakage only, and the bias block cuts ib_d2 and ib_d3 with
*   div_en (the IP drives both from div_en), so those cells then draw leakage only; if ib still
*   came, XNoff would sink it to gnd. The IP keeps the first cell on (en at vdd): switched off, its
*   clock switches' capacitance on the tank changes and moves the oscillator by some 100 MHz
*   (docs/notes/div2_cml-shutoff-tank-load.md).
*
* Levels: in - any common mode from about 0.5 V to vcc, at least about 0.3 V peak to peak a side
*   (0.6 V peak differential); out - common mode about 0.5 V, 0.3 to 0.45 V peak to peak a side
*   (datasheet).
*
* Bench: benches/div2_cml.sp with benches/div2_cml_post.sh (three cells in cascade from a 32*fref
*   tank-like source, lone cells at 12 and 7 GHz, a chain switched off; ib from the bias block).
*   Targets: divides at every corner from the tank at 0.6 to 1.2 V differential peak and from 7 to
*   12 GHz; lv devices within 1.32 V; latch Vbc under about 0.45 V forward.
* Figures: docs/datasheet.md (generated).
.subckt div2_cml ip in op on en ib vcc gnd
* ---- bias: ib diode and enable ----
XMref ib ib gnd gnd sg13_lv_nmos w=2u l=0.26u ng=2
XRf ib gb gnd rppd w=0.5u l=19u
XCf gb gnd cap_cmim w=18.2u l=18.2u
XPi enb en vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
XNi enb en gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XNoff ib enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
* ---- clock gate bias g: diode replica of a switch above an rppd level shift ----
XPg vg enb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XRg vg g gnd rppd w=0.5u l=68u
XMg g g sg gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
XRs sg sx gnd rppd w=0.5u l=19u
XMen sx en gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
XNgon vcc enb gf gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XMgd gf gf gf2 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XMgd2 gf2 gf2 g gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
* ---- clock input: AC coupling and bias ----
XCp ip gp cap_cmim w=9u l=9u
XCn in gn cap_cmim w=9u l=9u
XRbp gp g gnd rppd w=0.5u l=38u
XRbn gn g gnd rppd w=0.5u l=38u
* ---- master latch: tracks while gp is high ----
XRm1 vcc mq gnd rppd w=0.5u l=1.6u
XRm2 vcc mqb gnd rppd w=0.5u l=1.6u
XQm1 mqb sqb em1 gnd npn13G2 Nx=1
XQm2 mq sq em1 gnd npn13G2 Nx=1
XQm3 mqb mq eh1 gnd npn13G2 Nx=1
XQm4 mq mqb eh1 gnd npn13G2 Nx=1
XMm1 em1 gp s1 gnd sg13_lv_nmos w=6u l=0.13u ng=3
XMm2 eh1 gn s1 gnd sg13_lv_nmos w=6u l=0.13u ng=3
XMm3 s1 gb gnd gnd sg13_lv_nmos w=18u l=0.26u ng=9
* ---- slave latch: tracks while gn is high ----
XRs1 vcc sq gnd rppd w=0.5u l=1.6u
XRs2 vcc sqb gnd rppd w=0.5u l=1.6u
XQs1 sqb mq es1 gnd npn13G2 Nx=1
XQs2 sq mqb es1 gnd npn13G2 Nx=1
XQs3 sqb sq eh2 gnd npn13G2 Nx=1
XQs4 sq sqb eh2 gnd npn13G2 Nx=1
XMs1 es1 gn s2 gnd sg13_lv_nmos w=6u l=0.13u ng=3
XMs2 eh2 gp s2 gnd sg13_lv_nmos w=6u l=0.13u ng=3
XMs3 s2 gb gnd gnd sg13_lv_nmos w=18u l=0.26u ng=9
* ---- output emitter followers ----
XQf1 vcc sq op gnd npn13G2 Nx=1
XQf2 vcc sqb on gnd npn13G2 Nx=1
XMf1 op gb gnd gnd sg13_lv_nmos w=6u l=0.26u ng=3
XMf2 on gb gnd gnd sg13_lv_nmos w=6u l=0.26u ng=3
* ---- estimated wire loads (removed once the cell is drawn and extracted) ----
cw_gp gp gnd 3f
cw_gn gn gnd 3f
cw_mq mq gnd 2f
cw_mqb mqb gnd 2f
cw_sq sq gnd 3f
cw_sqb sqb gnd 3f
cw_op op gnd 5f
cw_on on gnd 5f
.ends div2_cml
