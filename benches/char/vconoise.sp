* char/vconoise.sp: body of the oscillator-noise deck of benches/blockruns.sh (not a deck by
* itself; the script adds a control block with one .op and one .noise for each bias point).
* The vco's core at the bias points of its cycle: the vco with its coil (the tank loss) at the lock
* point's code and ctl, ib from a noiseless 50 uA source (the bias block's noise is counted apart),
* with tp, tn and the bases bp1, bp2 forced to their values at one phase of the cycle (read from
* the isf run). The differential short-circuit noise current at the tank, (i(vfp) - i(vfn))/2, is
* the noise that charges the tank as the kicks of the isf run did. ngspice has no periodic noise
* analysis: this quasi-static sweep over the cycle is an estimate.
* Parameters from the script: k0..k3, cl.
Vvcc vcc 0 {vcc}
Iib vcc ib 50u
Vctl ctl 0 {cl}
Vb0 b0 0 {k0*vdd}
Vb1 b1 0 {k1*vdd}
Vb2 b2 0 {k2*vdd}
Vb3 b3 0 {k3*vdd}
*@inst Xvco vco
*@inst Xcoil coil a=tp b=tn ct=vcc
Vfp tp 0 dc {vcc} ac 1
Vfn tn 0 {vcc}
Vf1 xvco.bp1 0 {vcc - 0.2}
Vf2 xvco.bp2 0 {vcc - 0.2}
Hd nd 0 poly(2) Vfp Vfn 0 0.5 -0.5
