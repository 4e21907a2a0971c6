* refbuf: reference buffer of nossclk, an inverter chain that squares the reference
*
* Ports: in out vdd gnd
*   in   ref_in, a sine at fref (306.25 to 318.75 MHz), 0.8 V peak-to-peak around vdd/2,
*        DC-coupled, from a 50 ohm source
*   out  ref, CMOS 0/vdd, in phase with in; its rising edge is the sampling instant
*
* Topology: eight static CMOS inverters in cascade (an even number: out is in phase with in).
* The first is large and long-channel for low noise, the next seven taper up to the driver of ref.
* The first inverter sees the slow sine, so its noise over its input slew sets the buffer's jitter,
* and the reference path's noise reaches the output multiplied by N^2 = 1024 in band ("A Low Noise
* Sub-Sampling PLL in Which Divider Noise is Eliminated and PD/CP Noise is Not Multiplied by N^2",
* Section IV-A: the first inverter is sized large for noise, at the expense of power).
* Jitter at the rising edge (the sampling instant) is estimated from .noise (see below).
*
* Sizes (W/L in um, ng fingers; every ng even with fingers of about 2 um, where the kit's drain
* area per width is smallest):
*   1  N 16/0.3 ng 8,  P 76/0.3 ng 38  Noise: jitter goes as 1/sqrt(W) (bench refbuf, typ:
*      148 fs at N 0.5/P 2.5, 38 fs at 8/40, 27 fs at 16/80) for about 70 uW per doubling
*      (the crowbar current while the sine crosses). L = 0.3 rather than 0.13 lowers the input
*      noise density at 1 MHz (6.5 against 8.2 nV/rtHz at N 8/P 40) and raises the stage's
*      gain; L = 0.5 and 1.0 lowered the density further but not the integrated jitter.
*      P/N = 4.75 puts the switching threshold near vdd/2 at all three corners (-8.7, +1.9,
*      -8.4 mV), which sets the duty cycle (an input offset of 10 mV moves it by about 0.8 %).
*   2  N 2/0.13,   P 4.4/0.13
*   3  N 4/0.13,   P 11/0.13
*   4  N 10/0.13,  P 26/0.13
*   5  N 20/0.13,  P 50/0.13
*   6  N 40/0.13,  P 60/0.13   skewed to the NMOS
*   7  N 76/0.13,  P 112/0.13  skewed to the NMOS
*   8  N 88/0.13,  P 192/0.13  the driver of ref (65 fF)
*      The edges set the chain: at the slow corner (ss, 125 C, 1.14 V) an lv inverter settles on
*      a 10-90 % edge of 45 to 60 ps at a fan-out of 1.6 to 2.5, whatever edge it is fed, so the
*      output edge of 25 ps at most needs a driver whose own capacitance dwarfs the 65 fF load and
*      a pre-driver that is not heavily loaded. Four inverters (driver N 14/P 36) gave about 45 ps
*      at slow, six 25 to 30 ps; eight with the skewed stages 6 and 7 (found by a local search of
*      the widths at slow) give 20.4/21.1 ps. The driver's P/N of 2.2 matches rise and fall at
*      slow (the lv PMOS gives 0.56 of the NMOS current per um there).
*
* Estimated wire loads (ideal, cw_*): the gate nets of the three widest stages run along 20 to
* 50 um of fingers: cw_n5 2 fF, cw_n6 3 fF, cw_n7 5 fF. The ref net's own wiring (25 fF) and the
* 40 fF of gates it drives are the bench's load (docs/interfaces.md).
*
* Bias: none. The block is biased by its input: ref_in must sit at vdd/2 (its switching
* threshold) within about 25 mV for the duty cycle to stay within 50 +- 3 % at every corner.
* The in pin loads the 50 ohm source with 0.15 to 0.33 pF away from the crossing and about 1.1 pF
* at it (Miller, typ; 55 ps with 50 ohm).
*
* Simulated: bench refbuf (benches/refbuf.sp; 50 ohm sine source, 40 fF + 25 fF load),
* build/dev/refbuf.toml, corners typ, slow, fast; then 10 mismatch samples at each (range given):
*                    typ             slow            fast
*   rise_ps          14.9            20.4            11.2     (10-90 % of vdd; at most 25)
*     mismatch       14.6..15.3      20.0..20.9      11.0..11.5
*   fall_ps          15.1            21.1            11.4
*     mismatch       14.9..15.4      20.8..21.5      11.2..11.7
*   duty_pct         50.30           49.26           50.40    (50 +- 3)
*     mismatch       50.15..50.47    49.12..49.49    50.26..50.54
*   trip_off_mv      -8.7            +1.9            -8.4     (threshold minus vdd/2;
*                                                              mismatch sigma 0.8 to 0.9)
*   delay_ps         323             448             243      (in at vdd/2 to out, rising)
*   refbuf_power_uw  930             797             1153     (65 fF load included)
*   noise_nv_rthz    139             158             119      (first inverter's output, 1 MHz)
*   noise_in_nv_rthz 4.66            5.68            3.98     (referred to the input, 1 MHz)
*   jitter_fs        27.3            36.3            21.2     (.noise ESTIMATE, 10 kHz to
*                                                              100 MHz: input-referred noise
*                                                              over the input slew)
*   jitter_st1_fs    71.0            104.6           49.9     (pessimistic ESTIMATE: first
*                                                              inverter's noise over its
*                                                              transient slew)
* The jitter figures are estimates from .noise at the crossing bias of stages 1 to 4 (ngspice
* devices are silent in a transient); the 50 ohm source's own noise is left out (it adds about
* 12 fs: 22.5 against 20.3 uV rms input-referred at typ with it). Power is within the 1.5 mW aim
* at typ; most of it is the last three stages' switching (the first stage takes about 140 uW).
*
.subckt refbuf in out vdd gnd
* stage 1: low-noise input inverter
xn1 n1 in gnd gnd sg13_lv_nmos w=16u l=0.3u ng=8
xp1 n1 in vdd vdd sg13_lv_pmos w=76u l=0.3u ng=38
* stages 2 to 7: taper
xn2 n2 n1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2
xp2 n2 n1 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2
xn3 n3 n2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
xp3 n3 n2 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=6
xn4 n4 n3 gnd gnd sg13_lv_nmos w=10u l=0.13u ng=4
xp4 n4 n3 vdd vdd sg13_lv_pmos w=26u l=0.13u ng=12
xn5 n5 n4 gnd gnd sg13_lv_nmos w=20u l=0.13u ng=10
xp5 n5 n4 vdd vdd sg13_lv_pmos w=50u l=0.13u ng=24
xn6 n6 n5 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=20
xp6 n6 n5 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=30
xn7 n7 n6 gnd gnd sg13_lv_nmos w=76u l=0.13u ng=38
xp7 n7 n6 vdd vdd sg13_lv_pmos w=112u l=0.13u ng=56
* stage 8: driver of ref
xn8 out n7 gnd gnd sg13_lv_nmos w=88u l=0.13u ng=44
xp8 out n7 vdd vdd sg13_lv_pmos w=192u l=0.13u ng=96
* estimated wire loads
cw_n5 n5 gnd 2f
cw_n6 n6 gnd 3f
cw_n7 n7 gnd 5f
.ends refbuf
