* char/load_top.sp: the oscillator in the top's load, shared by the tune deck and the ramp check
* (included by their bodies through benches/blockruns.sh; not a deck by itself).
* Wired as circuits/nossclk_analog.spice wires them, with the nets named as there:
*   bias      every ib_* and vmid, en and div_en high (acquisition: the dividers run)
*   sspd_cp   the sampler's followers on the tank, clocked by ref (the deck's: refbuf from a sine,
*             or a static level); the pump with pul low (ss_en low): its output on ctl, which the
*             deck drives
*   vco, coil the oscillator (centre tap on vcc), bank b0..b3 and ctl from the deck
*   div2_cml  the first divider, enabled, its outputs into the second divider's input
*             (20 fF a side, docs/interfaces.md); the rest of the chain is left out (it does not
*             load the tank)
*   outbuf    into the serializer's 50 fF a side
* Loads standing for blocks left out: sp, sn 5 fF a side (the lock comparator's input,
* benches/lockcmp.sp).
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vdiv div_en 0 {vdd}
*@inst Xbias bias en=vdd
Vpul pul 0 0
Vpulb pulb 0 {vdd}
*@inst Xsspd sspd_cp vp=tp vn=tn clk=ref out=ctl
Csp sp 0 5f
Csn sn 0 5f
*@inst Xvco vco ib=ib_vco
*@inst Xcoil coil a=tp b=tn ct=vcc
*@inst Xd1 div2_cml ip=tp in=tn op=d1p on=d1n en=div_en ib=ib_d1
Cd1p d1p 0 20f
Cd1n d1n 0 20f
*@inst Xob outbuf ip=tp in=tn op=outp on=outn ib=ib_ob
Cop outp 0 50f
Con outn 0 50f
