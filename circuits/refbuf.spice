* refbuf: reference buffer of nossclk, an AC-coupled inverter chain that squares the reference
*
* Ports: in out vdd gnd
*   in   ref_in, a sine at fref (306.25 to 318.75 MHz), 0.8 V peak-to-peak, from a 50 ohm source;
*        AC-coupled, so its DC level is free
*   out  ref, CMOS 0/vdd, in phase with in; its rising edge is the sampling instant
* Targets: 10-90 % edges of 25 ps at most into the ref net at every corner; duty 50 +- 3 % whatever
*   the input's DC level; jitter at the rising edge far under the loop's budget.
*
* Topology: a 5 pF cap_cmim couples in onto the gates of the first inverter, which a 100 kohm rppd
* from its output to its input biases at its own switching threshold; then seven more static CMOS
* inverters (an even number in all: out is in phase with in). The first is large and long-channel
* for low noise, the next seven taper up to the driver of ref. The first inverter sees the slow
* sine, so its noise over its input slew sets the buffer's jitter, and the reference path's noise
* reaches the output multiplied by N^2 = 1024 in band ("A Low Noise Sub-Sampling PLL in Which
* Divider Noise is Eliminated and PD/CP Noise is Not Multiplied by N^2", Section IV-A: the first
* inverter is sized large for noise, at the expense of power).
*
* Sizes (W/L in um, ng fingers; every ng even with fingers of about 2 um, where the kit's drain
* area per width is smallest):
*   xcin 5 pF (58 um square): about 5 times stage 1's gate capacitance at its crossing (Miller
*      included, about 1.1 pF), so about 0.85 of the sine reaches the gate.
*   xrf 100 kohm (rppd 0.5 x 190 um): the self-bias; with the stage's gain of about 29 it gives a
*      high-pass corner of a few MHz, far under fref, and adds kT/(29 x 5 pF), about 6 uV rms, at
*      the gate. The DC operating point then has stage 1 at its threshold by construction: the
*      duty no longer depends on where the source's DC level sits (it had to be vdd/2 within
*      25 mV when DC-coupled).
*   1  N 16/0.3 ng 8,  P 76/0.3 ng 38  Noise: jitter goes as 1/sqrt(W) for about 70 uW per
*      doubling (the crowbar current while the sine crosses). L = 0.3 rather than 0.13 lowers the
*      input noise density at 1 MHz and raises the stage's gain.
*   2  N 2/0.13,   P 4.4/0.13
*   3  N 4/0.13,   P 11/0.13
*   4  N 10/0.13,  P 26/0.13
*   5  N 20/0.13,  P 50/0.13
*   6  N 40/0.13,  P 60/0.13   skewed to the NMOS
*   7  N 76/0.13,  P 112/0.13  skewed to the NMOS
*   8  N 88/0.13,  P 192/0.13  the driver of ref (40 fF of gates and 25 fF of wiring)
*      The edges set the chain: at the slow corner (ss, 125 C, 1.14 V) an lv inverter settles on
*      a 10-90 % edge of 45 to 60 ps at a fan-out of 1.6 to 2.5, whatever edge it is fed, so the
*      output edge of 25 ps at most needs a driver whose own capacitance dwarfs the load and a
*      pre-driver that is not heavily loaded; four and six inverters missed 25 ps at slow
*      (docs/notes/refbuf-slow-corner-edges.md). The driver's P/N of 2.2 matches rise and fall
*      at slow. The chain's delay moves with vdd (docs/notes/refbuf-supply-delay.md).
*
* Estimated wire loads (ideal, cw_*): the ref net's route to the sampler, pulser, helper PFD, /4
* and lock comparator, 25 fF (cw_ref); the gate nets of the three widest stages run along 20 to
* 50 um of fingers: cw_n5 2 fF, cw_n6 3 fF, cw_n7 5 fF. The gates on ref (40 fF) are the loads'.
*
* Bias: none; stage 1 biases itself. The in pin loads the 50 ohm source with the 5 pF in series
* with stage 1's gate (0.2 to 1.1 pF over the swing).
* Figures: docs/datasheet.md, section Reference buffer (generated); bench benches/refbuf.sp.
*
.subckt refbuf in out vdd gnd
* input: AC coupling onto stage 1's gates, self-biased at its switching threshold by xrf
xcin in g1 cap_cmim w=58u l=58u
xrf n1 g1 gnd rppd w=0.5u l=190u
* stage 1: low-noise input inverter
xn1 n1 g1 gnd gnd sg13_lv_nmos w=16u l=0.3u ng=8
xp1 n1 g1 vdd vdd sg13_lv_pmos w=76u l=0.3u ng=38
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
cw_ref out gnd 25f
cw_n5 n5 gnd 2f
cw_n6 n6 gnd 3f
cw_n7 n7 gnd 5f
.ends refbuf
