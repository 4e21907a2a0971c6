* lpf: the loop filter of nossclk, with the hold switch used during the bank search.
*
* Ports: ctl hold vdd gnd
*   ctl   the filter node: the pump and the helper pump drive it, the varactor reads it
*   hold  CMOS level from the logic: 1 ties ctl to a mid-supply divider (loop open, bank search)
*
* Topology: the passive second-order filter of a charge-pump PLL ("A Low Noise Sub-Sampling PLL
* ...", Section III-B): R in series with C1 from ctl to ground, C2 from ctl to ground. A CMOS
* transmission gate joins ctl to the tap of an rppd divider across vdd when hold is high; an NMOS
* foot switch in the divider cuts its current when hold is low, so the divider costs nothing in lock.
*
* Sizes and their reasons:
*   R  = 12 kohm: rppd w = 1 um, l = 46 um (260 ohm/sq: 46 squares plus the two heads, 35 ohm each).
*        With C1 it places the zero at 1/(2 pi R C1) = 0.66 MHz, a factor 3.8 under the 2.5 MHz
*        crossover, which gives the most phase margin that C1/C2 = 13.3 allows (60 deg).
*        Its noise (14 nV/rtHz) is filtered by the loop; it is in the jitter budget of the model.
*   C1 = 20 pF: four cap_cmim of 57.7 um x 57.7 um (1.5 fF/um2, 5.0 pF each). The largest area of
*        the IP (13,300 um2); the pulsed gain control keeps it this small.
*   C2 = 1.5 pF: one cap_cmim of 31.6 um x 31.6 um. Sets the pole at 1/(2 pi R C1C2/(C1+C2)) =
*        9.5 MHz, 3.8 times over the crossover, and filters the pump's pulses (ripple at fref).
*   These values come from the behavioural loop (benches/loop_behavioural.sp) with the gains of
*   docs/interfaces.md; they are recomputed from the measured block gains in the datasheet.
*   Divider: two rppd of w = 1 um, l = 150 um (39 kohm each): a 20 kohm source, so that holding
*        brings ctl to vdd/2 in about 0.5 us (C1 + C2 = 21.5 pF), far under the bank search's time.
*   Transmission gate: sg13_lv_nmos and sg13_lv_pmos, w = 1 um, l = 0.13 um: about 1 kohm, small
*        beside the divider. Off, it leaks well under 1 pA at 27 C (the held ctl moves 0.05 mV a
*        microsecond at 125 C at the most, which the loop removes).
*   Inverter for the gate's complement: w = 0.5 / 1 um, l = 0.13 um.
*   Foot switch: sg13_lv_nmos w = 1 um, l = 0.13 um.
* Estimated wire loads: ctl runs about 150 um from the filter to the varactor, pump and helper
* pump: 20 fF (cw_ctl). It is small beside C2 and is listed so that extraction can replace it.
* Bias: none. Supplies: vdd (divider and gate only).

.subckt lpf ctl hold vdd gnd
* R in series with C1
XR ctl n1 gnd rppd w=1u l=46u b=0
XC1a n1 gnd cap_cmim w=57.7u l=57.7u
XC1b n1 gnd cap_cmim w=57.7u l=57.7u
XC1c n1 gnd cap_cmim w=57.7u l=57.7u
XC1d n1 gnd cap_cmim w=57.7u l=57.7u
* C2 in shunt
XC2 ctl gnd cap_cmim w=31.6u l=31.6u
* hold: divider with its foot switch, and a transmission gate to ctl
XRd1 vdd mid gnd rppd w=1u l=150u b=0
XRd2 mid foot gnd rppd w=1u l=150u b=0
XMf foot hold gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMin holdb hold gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XMip holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMtn ctl hold mid gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMtp ctl holdb mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
* estimated wire load of ctl
cw_ctl ctl gnd 20f
.ends lpf
