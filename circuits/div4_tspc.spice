* div4_tspc: CML-to-CMOS converter and two TSPC divide-by-2 stages (divide by 4), on vdd = 1.2 V
*
* Ports: ip in out en vdd gnd
*   ip, in  differential input, AC-coupled. Use 1: the last div2_cml's output at fvco/8 (1.225 to
*           1.275 GHz), 0.3 to 0.6 V peak-to-peak a side, common mode anywhere from 0.5 V to 1.4 V.
*           Use 2: a rail-to-rail CMOS clock at fref on ip, with in held at vmid (DC, high impedance).
*   out     CMOS 0/vdd at a quarter of the input frequency, duty cycle near 50 %
*   en      CMOS; low stops the dividing, parks out low and leaves no static current (leakage only)
*
* Topology
*   1. Converter. Each input is coupled through a capacitive divider: cap_cmim ca/cb (30 fF) in series,
*      cap_cmim sa/sb (24 fF) to ground, onto the nodes a and b, which rppd resistors ra/rb (about
*      78 kohm) bias at x, the self-bias node of a fully complementary self-biased differential amplifier
*      (NMOS pair mn1/mn2 and PMOS pair mp1/mp2 sharing their gates; tails mn5/mp5 gated by x; a/x is
*      the diode side, o the output). The input common mode never reaches a device, and a single-ended
*      drive on ip with in at a DC level works too: b rests at x, the amplifier's own balance point.
*      o is squared by an inverter (mi1, its trip point set to the centre of o's swing at the slow
*      corner), gated by en in a NAND2 (mg) and buffered (mi2) to ck.
*   2. Two TSPC divide-by-2 stages (the true single-phase clock flip-flop of Yuan and Svensson: a
*      p-type clocked input stage, a precharged n stage and a clocked n output stage, with the
*      inverting output fed back to the data input). Stage 1 is clocked by ck; its output y1 goes through
*      two inverters (mb1, mb2) to ck2, the clock of stage 2; stage 2's output y2 goes through three
*      tapered inverters (mo1..mo3) to out (out = not y2). Each stage toggles on one clock edge only, so
*      the output duty cycle is set by the two delays of stage 2 and the output buffer, not by the
*      converter; mo1 is skewed (strong NMOS, weak PMOS) to cancel the slower rise of y2.
*   3. Enable. en low opens the amplifier's tail switches (mn6, mp6), pulls o and x to ground (mn7,
*      mn8), forces ck low through the NAND2, clears y1 low (mn_r1) and sets y2 high (mp_r2). With ck and
*      ck2 low every TSPC node is then driven statically (n2 precharged high, n1 at the level its data
*      gives, the outputs held by the weak resets with their pull-up or pull-down stack off), so no node
*      floats and no path conducts: out sits at 0 V. a and b settle at ground and keep only the coupled
*      swing (at most about 0.14 V either way), and ps discharges, so no lv device is overstressed
*      while the input keeps running.
*
* Sizes (all sg13_lv with l = 0.13 um; vdd is at most 1.26 V and no node leaves the rails by more than
* the coupled swing, so lv devices serve: the bench's lv_max_v reads vdd at every corner)
*   ca/cb 30 fF with sa/sb 24 fF plus about 13 fF of gate and resistor capacitance: the divider passes
*     about 0.45 of the input swing. That keeps the rail-to-rail clock of use 2 within x +- 0.32 V at a,
*     and even its first edge after a long pause (a = x + 0.57 V) below 1.32 V, while the smallest CML
*     input (0.3 V peak-to-peak a side) still gives 0.27 V differential at the amplifier, and an input
*     of 0.2 V a side still divides (slow corner). The input load is the series value, 15 to 18 fF a
*     side (bench figures cin_ip_ff, cin_in_ff), within the 20 fF allowed.
*   ra/rb rppd w 0.5 um, l 150 um (about 78 kohm): with about 67 fF on a the high-pass corner is about
*     30 MHz, well below 306 MHz (use 2) and 1.2 GHz (use 1).
*   mn1/mn2 1 um, mp1/mp2 2 um (PMOS bulk on their common source ps, in their own n-well, so that the
*     gate never sees vdd plus the swing across the oxide when the block is off): small, to keep the
*     Miller load of the b side low; mn5 3 um, mp5 6 um tails; mn6 4 um, mp6 8 um enable switches, wide
*     so that their drop is small in the six-high stack at 1.14 V.
*   mi1 1 um / 1.3 um: the trip point at the centre of o's swing (with 2 um of PMOS, ck had a 59 % duty
*     cycle at the slow corner and the converter stopped at 1.8 GHz; with 1.3 um, 52 % and 2 GHz).
*   NAND2 2 um devices; mi2 1.5 / 3 um drives the clock gates of stage 1 (about 4 um of gate).
*   TSPC stage 1: input 1 um PMOS / 0.5 um NMOS, precharge stage 1 um, output 1.5 um PMOS and 1 um
*     NMOS: it divides a 2 GHz input at the slow corner (57 % over 1.275 GHz). Stage 2: the same, with
*     the evaluating pair at 2 um, the output PMOS at 4 um and the lower output NMOS at 1.5 um so that y2
*     can drive the buffer quickly; mb1/mb2 0.5/1 and 1.5/3 um.
*   resets mn_r1, mp_r2 0.3 um: weak, they only hold the outputs while the clock is stopped.
*   output buffer mo1 2 / 2.4 um, mo2 5 / 10 um, mo3 14 / 28 um (taper about 3): 10-90 % edges under
*     45 ps into 40 fF at the slow corner.
*
* Wire loads: the block is small (about 30 x 40 um with the folded resistors); no internal net is long.
*   The output wire to the PFD's fb input and the logic's clock input, about 150 um: cw_out 20 fF.
* Bias: none (self-biased); supplies vdd and gnd only.
*
* Figures: bench div4_tspc (benches/div4_tspc.sp) at typ, slow and fast, with sweeps of the CML
*   amplitude and of fref at the slow corner; docs/datasheet.md (generated). Targets: exactly a
*   quarter of the input in both uses, duty 50 +- 1 %, edges under 45 ps into 40 fF at slow,
*   restart within 6 reference cycles of en, parked low with en low, no terminal beyond vdd.
*
.subckt div4_tspc ip in out en vdd gnd

* --- enable inverter ---
xmen_n enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xmen_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* --- AC coupling and self-bias resistors ---
xca ip a cap_cmim w=4.47u l=4.47u
xcb in b cap_cmim w=4.47u l=4.47u
xsa a gnd cap_cmim w=4u l=4u
xsb b gnd cap_cmim w=4u l=4u
xra a x gnd rppd w=0.5u l=150u
xrb b x gnd rppd w=0.5u l=150u

* --- self-biased complementary differential amplifier ---
xmn1 x a ns gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmn2 o b ns gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmn5 ns x ns2 gnd sg13_lv_nmos w=3u l=0.13u ng=2
xmn6 ns2 en gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
xmp1 x a ps ps sg13_lv_pmos w=2u l=0.13u ng=2
xmp2 o b ps ps sg13_lv_pmos w=2u l=0.13u ng=2
xmp5 ps x ps2 vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmp6 ps2 enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmn7 o enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
xmn8 x enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1

* --- squaring inverter, en gate, clock buffer ---
xmi1_n o1 o gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmi1_p o1 o vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xmg_na o2 o1 ng1 gnd sg13_lv_nmos w=2u l=0.13u ng=1
xmg_nb ng1 en gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
xmg_pa o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmg_pb o2 en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmi2_n ck o2 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1
xmi2_p ck o2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* --- TSPC divide-by-2, stage 1 (clock ck, output y1, data y1) ---
xs1_p1 s1_n1a y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs1_p2 s1_n1 ck s1_n1a vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs1_n1 s1_n1 y1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1_p3 s1_n2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs1_n2 s1_n2 s1_n1 s1_n2a gnd sg13_lv_nmos w=1u l=0.13u ng=1
xs1_n3 s1_n2a ck gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xs1_p4 y1 s1_n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xs1_n4 y1 ck s1_n3a gnd sg13_lv_nmos w=1u l=0.13u ng=1
xs1_n5 s1_n3a s1_n2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmn_r1 y1 enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1

* --- buffer y1 -> ck2 (two inverters: ck2 rests low when y1 is cleared) ---
xmb1_n y1b y1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb1_p y1b y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmb2_n ck2 y1b gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1
xmb2_p ck2 y1b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* --- TSPC divide-by-2, stage 2 (clock ck2, output y2, data y2) ---
xs2_p1 s2_n1a y2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2_p2 s2_n1 ck2 s2_n1a vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2_n1 s2_n1 y2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2_p3 s2_n2 ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2_n2 s2_n2 s2_n1 s2_n2a gnd sg13_lv_nmos w=2u l=0.13u ng=1
xs2_n3 s2_n2a ck2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
xs2_p4 y2 s2_n2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xs2_n4 y2 ck2 s2_n3a gnd sg13_lv_nmos w=1u l=0.13u ng=1
xs2_n5 s2_n3a s2_n2 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp_r2 y2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* --- output buffer y2 -> out (three inverters, tapered by about 3: out = not y2) ---
xmo1_n y2b y2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
xmo1_p y2b y2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
xmo2_n y2c y2b gnd gnd sg13_lv_nmos w=5u l=0.13u ng=2
xmo2_p y2c y2b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xmo3_n out y2c gnd gnd sg13_lv_nmos w=14u l=0.13u ng=6
xmo3_p out y2c vdd vdd sg13_lv_pmos w=28u l=0.13u ng=10
* the output wire
cw_out out gnd 20f

.ends div4_tspc
