* outbuf - CML output buffer: the 10 GHz tank (tp/tn) to the serializer's clock input
*
* Ports: ip in (tank, common mode vcc, 0.6 to 1.0 V differential peak), op on (CML out), ib (50 uA in),
*        vcc (1.5 V), gnd.  op follows ip.
*
* Topology: AC-coupled two-stage npn13G2 CML chain, tapered in device count and current in the manner
*   of the paper's output buffer ("A Low Noise Sub-Sampling PLL ...", Section IV-C), but not by its
*   3x-size, R/3 rule: the stage-1 edge rate (its current into the stage-2 input capacitance) sets
*   the duty spread, and stage 1 swings less than stage 2 for headroom at 1.425 V.  Stage 1: 4 + 4 Nx=1 devices, 1.6 mA tail, 3 x 660 ohm a side (220 ohm) below a 125 ohm
*   common-mode shift resistor.  Stage 2: 4 + 4 Nx=1 devices, 3.0 mA tail, 4 x 945 ohm a side
*   (236 ohm) to vcc, driving op/on directly.  No emitter followers: at vcc = 1.425 V a follower's
*   Vbe would leave no room for a tail under the next pair.
*
* Sizes and their reasons:
* - Coupling caps Ccp/Ccn (cap_cmim 5 x 5 um, about 40 fF) into the stage-1 bases, biased at vb by
*   rppd 0.5 x 19 um (about 10 kohm; high-pass corner near 0.3 GHz).  The tank's common mode (vcc)
*   would saturate a pair whose collectors sit below vcc; AC coupling also blocks the tank's DC
*   differential offset.  The divider Cc / (Cc + base) passes about 0.23 V peak a side, which switches
*   the pair hard while the input slope (about 29 mV/ps differential) keeps the pair's offset small
*   in time.  Tank load: cin_ff / cin_ls_ff in the table below (limit 25 fF a side).
* - vb = t1 - 50 uA x 2.1 kohm (XRvb, mirror XMvb), about 0.1 V, decoupled by 150 fF: the stage-1 bases ride just
*   below the stage-1 load top t1, so stage 1's Vbc stays under about 0.46 V at 125 C.  XRvx
*   (7.9 kohm, 0.4 V) keeps the lv mirror XMvb's drain near 0.9 V at the fast corner, under 1.32 V.
* - Every HBT is Nx=1 and each side of a pair is several separate devices: the kit's HBT mismatch is
*   one 10 % area draw per instance whatever Nx is, so n separate devices cut it by sqrt(n).  This set
*   the duty spread (see docs/notes/outbuf-hbt-mismatch.md).  4 devices a side keep each at 0.2 to
*   0.8 mA (stage 1: 0.2 to 0.4 mA, stage 2: 0.4 to 0.75 mA), below the knee (ikf 2.25 mA).
* - Load resistors split into pieces (3 and 4 a side) for the same reason (1.5 % rsh per instance);
*   they are minor next to the HBTs.  Stage-1 pieces are 1 um wide to keep their substrate capacitance
*   low.  Stage 1 swings 0.35 V a side (enough to steer stage 2 fully); stage 2 0.7 V DC a side,
*   0.57 to 0.63 V peak-to-peak at 10 GHz into 50 fF (bandwidth-limited: 236 ohm x about 70 fF).
* - XRcm (125 ohm, 1.6 mA: 0.2 V) lowers the stage-2 base level so that stage 2's Vbc stays under
*   about 0.45 V at 125 C.  At -40 C both stages reach 0.50 to 0.53 V forward Vbc at the input
*   peaks, where the junction is far from conduction.
* - Tails: sg13_lv_nmos 2/0.5 um x2 fingers, m = 32 and 60 off the ib diode (m = 1): 1.6 and 3.0 mA.
*   Their drains sit at 0.35 to 0.67 V (Vds <= 1.32 V always); lv devices see at most about 0.7 V.
*
* Output: op/on common mode vcc - 0.30 V (about 1.20 V typ, 1.10 V slow, 1.29 V fast), 0.55 to 0.6 V
*   peak-to-peak a side.  The next stage must accept that common mode (or AC-couple).
* Bias: ib = 50 uA in, sunk by the diode XMref (ib node 0.50 to 0.61 V).  Power at typ: see below.
*
* Estimated wire loads (ideal C, cw_*): bp/bn 1 fF (coupling cap to four bases), c1p/c1n 2 fF
*   (stage-1 collectors to four stage-2 bases), op/on 3 fF (four collectors and resistors to the
*   output pins).  The wire from the tank to ip/in is counted in the tank's own wiring load, and the
*   wire from op/on onward in the 50 fF of the next stage.
*
* Simulated: bench benches/outbuf.sp (bench "outbuf"), schematic, configuration build/dev/outbuf.toml;
*   0.8 V differential peak tank-like source (100 ohm, 10 fF a side), 50 fF a side on op/on, 40 ns.
*   corner           typ           slow          fast      (runs: build/signoff/outbuf.nom_CORNER,
*                                                            mismatch build/signoff/outbuf.mm_CORNER)
*   duty_pct (nom)   50.000        50.002        50.001
*   duty, 10 mism.   49.85..50.36  49.74..50.69  49.91..50.21   (sigma 0.14, 0.26, 0.08 %)
*   swing_se_mv      600 (580..624) 581 (567..601) 599 (576..629)   op alone, peak-to-peak
*   swing_mv (diff)  1195          1159          1193
*   rise_ps 20-80 %  22.0          21.8          21.7
*   cm_v             1.20          1.10          1.29
*   delay_ps         17.3          20.6          14.6
*   power_mw         6.09          5.58          6.68          (vcc and ib; 5.90..6.31 typ under mismatch)
*   cin_ff (small)   20.5          21.5          19.4          (at the bias point, .ac; up to 22.5 mism.)
*   cin_ls_ff        15.9          17.9          14.0          (fundamental of the input current)
*   Nominal runs with other tank drives (checks before XRvx was added, not rows): 0.6 V peak: duty 50.00 %, 571 / 585 mV
*   swing (slow / fast); 1.0 V peak: 50.00 %, 588 / 610 mV.  A tank whose sides differ in amplitude
*   (0.44 / 0.36 V, a 10 % common-mode part at fin) moves the duty to 50.54 % (slow) and 50.32 %
*   (fast): the common mode at fin breaks the half-period symmetry; a smaller tail capacitance did
*   not change it.
.subckt outbuf ip in op on ib vcc gnd
XMref ib ib gnd gnd sg13_lv_nmos w=2u l=0.5u ng=2
XMt1 e1 ib gnd gnd sg13_lv_nmos w=2u l=0.5u ng=2 m=32
XMt2 e2 ib gnd gnd sg13_lv_nmos w=2u l=0.5u ng=2 m=60
XMvb vx ib gnd gnd sg13_lv_nmos w=2u l=0.5u ng=2
XRvx vb vx gnd rppd w=0.5u l=15u
XCcp ip bp cap_cmim w=5u l=5u
XCcn in bn cap_cmim w=5u l=5u
XRbp bp vb gnd rppd w=0.5u l=19u
XRbn bn vb gnd rppd w=0.5u l=19u
XCvb vb gnd cap_cmim w=10u l=10u
XRcm vcc t1 gnd rppd w=4u l=1.6u
XRvb t1 vb gnd rppd w=0.5u l=3.8u
XR1p1 t1 c1n gnd rppd w=1u l=2.27u
XR1n1 t1 c1p gnd rppd w=1u l=2.27u
XR1p2 t1 c1n gnd rppd w=1u l=2.27u
XR1n2 t1 c1p gnd rppd w=1u l=2.27u
XR1p3 t1 c1n gnd rppd w=1u l=2.27u
XR1n3 t1 c1p gnd rppd w=1u l=2.27u
XQ1p1 c1n bp e1 gnd npn13G2 Nx=1
XQ1n1 c1p bn e1 gnd npn13G2 Nx=1
XQ1p2 c1n bp e1 gnd npn13G2 Nx=1
XQ1n2 c1p bn e1 gnd npn13G2 Nx=1
XQ1p3 c1n bp e1 gnd npn13G2 Nx=1
XQ1n3 c1p bn e1 gnd npn13G2 Nx=1
XQ1p4 c1n bp e1 gnd npn13G2 Nx=1
XQ1n4 c1p bn e1 gnd npn13G2 Nx=1
XR2p1 vcc on gnd rppd w=2u l=7.0u
XR2n1 vcc op gnd rppd w=2u l=7.0u
XR2p2 vcc on gnd rppd w=2u l=7.0u
XR2n2 vcc op gnd rppd w=2u l=7.0u
XR2p3 vcc on gnd rppd w=2u l=7.0u
XR2n3 vcc op gnd rppd w=2u l=7.0u
XR2p4 vcc on gnd rppd w=2u l=7.0u
XR2n4 vcc op gnd rppd w=2u l=7.0u
XQ2p1 on c1p e2 gnd npn13G2 Nx=1
XQ2n1 op c1n e2 gnd npn13G2 Nx=1
XQ2p2 on c1p e2 gnd npn13G2 Nx=1
XQ2n2 op c1n e2 gnd npn13G2 Nx=1
XQ2p3 on c1p e2 gnd npn13G2 Nx=1
XQ2n3 op c1n e2 gnd npn13G2 Nx=1
XQ2p4 on c1p e2 gnd npn13G2 Nx=1
XQ2n4 op c1n e2 gnd npn13G2 Nx=1
* ---- estimated wire loads (see header) ----
cw_bp bp gnd 1f
cw_bn bn gnd 1f
cw_c1p c1p gnd 2f
cw_c1n c1n gnd 2f
cw_op op gnd 3f
cw_on on gnd 3f
.ends outbuf
