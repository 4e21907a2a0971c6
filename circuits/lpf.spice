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
*   R  = 6 kohm: rppd w = 1 um, l = 23 um (about 257 ohm/sq: 23 squares plus the two heads).
*        R sets the loop's gain for a given pump: the crossover goes as Kd R Kvco, where Kd, the
*        detector's charge per cycle and radian, goes as the pump pulse width tau. The pump's charge
*        per cycle that does not scale with tau (its switches' kicks) divided by Kd is a static phase
*        error, so the loop wants the widest pulse that keeps the bandwidth: at 12 kohm the gain trim
*        had to set the narrowest code (about 160 ps at typ) and the transistor loop held about
*        +5 ps; at 6 kohm the same bandwidth needs about twice the pulse (the trim lands near the
*        middle of its 16 codes: 7 / 6 / 7 at typ / slow / fast). The transistor loop at code 8 held
*        +1.25 ps with the 12 kohm filter (the note "The transistor loop at typ: a start-up creep
*        met at the enable, and a weak detector slope", attempt 5); with this filter at code 7 it
*        read 3.04 ps at typ, still settling toward about +2.1 to +2.5 ps (attempt 8, schematic,
*        the loop bench in CI's clean-clone run of commit daaaa1e). R's own noise current (1.7 pA/rtHz) is twice that of 12 kohm, its noise voltage
*        on ctl (10 nV/rtHz) lower; both are in the model's jitter budget.
*        With C1 it places the zero at 1/(2 pi R C1) = 0.66 MHz, a factor of about 5 under the
*        crossover the trim sets, which gives the most phase margin that C1/C2 = 13.3 allows.
*   C1 = 40 pF: eight cap_cmim of 57.7 um x 57.7 um (1.5 fF/um2, 5.0 pF each). It keeps R C1 (the
*        zero) where the 12 kohm and 20 pF filter had it. The largest area of the IP (26,600 um2).
*   C2 = 3.0 pF: two cap_cmim of 31.6 um x 31.6 um. Keeps R C1 C2/(C1 + C2) (the pole, 9.5 MHz)
*        and C1/C2; it also halves the ripple of the pump's pulses (charge over C2) at fref.
*   These values keep the filter's time constants of the first design (from the behavioural loop,
*        benches/loop_behavioural.sp) at half its impedance; the bandwidth and phase margin that
*        they give with the measured block gains are the model's (docs/datasheet.md).
*   Divider: two rppd of w = 1 um, l = 75 um (19.5 kohm each): a 9.75 kohm source, so that holding
*        brings ctl to vdd/2 with a time constant of about 0.42 us (C1 + C2 = 43 pF), as before the
*        filter's capacitance doubled, far under the 3 us the sequencer holds ctl before a search.
*        It draws about 31 uA from vdd, during the hold only.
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
XR ctl n1 gnd rppd w=1u l=23u b=0
XC1a n1 gnd cap_cmim w=57.7u l=57.7u
XC1b n1 gnd cap_cmim w=57.7u l=57.7u
XC1c n1 gnd cap_cmim w=57.7u l=57.7u
XC1d n1 gnd cap_cmim w=57.7u l=57.7u
XC1e n1 gnd cap_cmim w=57.7u l=57.7u
XC1f n1 gnd cap_cmim w=57.7u l=57.7u
XC1g n1 gnd cap_cmim w=57.7u l=57.7u
XC1h n1 gnd cap_cmim w=57.7u l=57.7u
* C2 in shunt
XC2a ctl gnd cap_cmim w=31.6u l=31.6u
XC2b ctl gnd cap_cmim w=31.6u l=31.6u
* hold: divider with its foot switch, and a transmission gate to ctl
XRd1 vdd mid gnd rppd w=1u l=75u b=0
XRd2 mid foot gnd rppd w=1u l=75u b=0
XMf foot hold gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMin holdb hold gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XMip holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMtn ctl hold mid gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMtp ctl holdb mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
* estimated wire load of ctl
cw_ctl ctl gnd 20f
.ends lpf
