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
*   in time.  Tank load: cin_ff / cin_ls_ff in the datasheet (limit 25 fF a side).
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
* - ib filter: the tails' and XMvb's gates gt hang on the diode through XRf (rppd 0.5 x 19 um, about
*   10 kohm) with XCf (cap_cmim 25.8 x 25.8 um, 1 pF) and their own 1 pF of gate to gnd: the 2 fin
*   ripple of the tails' drains, coupled through their Cgd, is held on gt (about 1/40 of it) and kept
*   off the diode and the bias line (-40 dB more at 20 GHz), so that no RF reaches the bias block's
*   mirror. Time constant about 20 ns; no DC flows in XRf.
*
* Output: op/on common mode vcc - 0.30 V (about 1.20 V typ, 1.10 V slow, 1.29 V fast), 0.55 to 0.6 V
*   peak-to-peak a side.  The next stage must accept that common mode (or AC-couple).
* Bias: ib = 50 uA in, sunk by the diode XMref (ib node 0.50 to 0.61 V).
*
* Estimated wire loads (ideal C, cw_*): bp/bn 1 fF (coupling cap to four bases), c1p/c1n 2 fF
*   (stage-1 collectors to four stage-2 bases), op/on 3 fF (four collectors and resistors to the
*   output pins).  The wire from the tank to ip/in is counted in the tank's own wiring load, and the
*   wire from op/on onward in the 50 fF of the next stage.
*
* Bench: benches/outbuf.sp (bench "outbuf"): 0.8 V differential peak tank-like source (100 ohm,
*   10 fF a side), 50 fF a side on op/on, ib from the bias block, 12 ns, the duty read over its last 6 ns; duty by nossclk_meas.
*   Target: duty 47 to 53 % under mismatch at every corner (49 to 51 % stretch).
* Figures: docs/datasheet.md (generated).
.subckt outbuf ip in op on ib vcc gnd
XMref ib ib gnd gnd sg13_lv_nmos w=2u l=0.5u ng=2
XRf ib gt gnd rppd w=0.5u l=19u
XCf gt gnd cap_cmim w=25.8u l=25.8u
XMt1 e1 gt gnd gnd sg13_lv_nmos w=2u l=0.5u ng=2 m=32
XMt2 e2 gt gnd gnd sg13_lv_nmos w=2u l=0.5u ng=2 m=60
XMvb vx gt gnd gnd sg13_lv_nmos w=2u l=0.5u ng=2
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
