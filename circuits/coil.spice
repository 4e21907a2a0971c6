* coil: pi model of the centre-tapped tank coil (the only ideal network of the IP)
*
* Topology: a -- L1 -- R1 -- ct -- R2 -- L2 -- b, with mutual coupling K between the halves,
* dotted so that the differential current (a to b through ct) sees Ld = 2*L*(1+k),
* and shunt capacitance to the substrate (gnd) at a, b and ct.
* Sizes:
*   L1 = L2 = 500 pH, k = 0.5: differential inductance Ld = 2*L*(1+k) = 1.5 nH. A larger coil
*     than the 0.6 to 0.8 nH first guess raises the tank's parallel resistance (Rp = Q*w*Ld, about
*     940 ohm at 10 GHz), so that 0.8 V of differential amplitude costs 1 to 1.6 mA of tail current;
*     a 1.0 nH first try left 300 fF a side at 13 GHz, and the fixed loads, devices and bank-off
*     capacitance (about 250 fF a side) fit the 1.5 nH coil's 290 fF at 10.8 GHz with room for the
*     bank and the varactor.
*   R1 = R2 = 4.71 ohm: differential Q = w*Ld/(2*R) = 10 at 10 GHz (Q rises with frequency, as a
*     series-R coil does).
*   Cs = 10 fF at a and b, 10 fF at ct: substrate capacitance of a coil of this size (estimate).
* Bias: none; in the top ct goes to vcc, a to tp and b to tn.
* The coil is ideal and does not move with the corners. Check (AC, ct grounded): Z(a-b) at 10 GHz =
*   10.0 + j97.1 ohm, Q = 9.7 with the 10 fF shunts (10 from the series branch alone).
* Simulated: inside the vco bench (benches/vco.sp) at typ, slow and fast; figures in circuits/vco.spice.
.subckt coil a b ct gnd
L1 a m1 500p
R1 m1 ct 4.71
R2 ct m2 4.71
L2 m2 b 500p
K12 L1 L2 0.5
C1 a gnd 10f
C2 b gnd 10f
C3 ct gnd 10f
.ends coil
