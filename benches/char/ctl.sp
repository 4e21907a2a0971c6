* char/ctl.sp: body of the ctl deck of benches/blockruns.sh (not a deck by itself): what the loop
* filter node ctl sees, with the real blocks on it, and the helper pump's currents.
* Circuit 1 (net ctl), wired as circuits/nossclk_analog.spice wires them: lpf (hold from a source
* behind 1 kohm), the vco's varactor (the vco with its coil and bias, not oscillating in .op and
* .ac: the tank sits at vcc), the pump of sspd_cp in its off state (pul low: steered to its dummy
* node; the sampler tracks, clk low), the helper pump fll_cp (en, up, dn from sources behind
* 1 kohm), every ib from the bias block. Vctl (dc, ac 1) drives ctl; the current into ctl from the
* blocks is i(vctl).
* Circuit 2 (net ctlf): the lpf alone, driven the same way, to part its own R, C1, C2 from the
* other loads.
* The control block writes raw values only (ctl_op.txt: name value; ctl_ac.txt: frequency and the
* real and imaginary parts of both currents); benches/blockruns.sh computes the parameters.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vdiv div_en 0 {vdd}
*@inst Xbias bias en=vdd
*@inst Xlpf lpf
Vhold holds 0 0
Rhold holds hold 1k
*@inst Xvco vco ib=ib_vco
*@inst Xcoil coil a=tp b=tn ct=vcc
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 {vdd}
Vclk ref 0 0
Vpul pul 0 0
Vpulb pulb 0 {vdd}
*@inst Xsspd sspd_cp vp=tp vn=tn clk=ref out=ctl
*@inst Xfcp fll_cp up=up dn=dn en=fll_en out=ctl ib=ib_fll
Vup ups 0 0
Vdn dns 0 0
Ven ens 0 0
Rup ups up 1k
Rdn dns dn 1k
Ren ens fll_en 1k
Vctl ctl 0 dc {cop} ac 1
*@inst Xlpff lpf ctl=ctlf hold=holdf
Vholdf holdf 0 0
Vctlf ctlf 0 dc {cop} ac 1
.csparam cs_cop = {cop}
.csparam cs_vdd = {vdd}
.control
  set noaskquit
  let vlo = cs_cop - 0.1
  let vhi = cs_cop + 0.1
  let vd = cs_vdd
  let vc = cs_cop
  set wr_singlescale
  set wr_vecnames
  set numdgt=12
  op
  let v = i(vctl)
  echo "leak_a $&v" > ctl_op.txt
  ac dec 10 1e3 1e10
  let yr = -real(i(vctl))
  let yi = -imag(i(vctl))
  let fr = -real(i(vctlf))
  let fi = -imag(i(vctlf))
  wrdata ctl_ac.txt yr yi fr fi
  setplot op1
  alter vhold dc = $&vd
  alter vctl dc = $&vlo
  op
  let v = i(vctl)
  echo "hold_i1_a $&v" >> ctl_op.txt
  alter vctl dc = $&vhi
  op
  let v = i(vctl)
  echo "hold_i2_a $&v" >> ctl_op.txt
  alter vhold dc = 0
  alter vctl dc = $&vc
  alter ven dc = $&vd
  alter vup dc = $&vd
  op
  let v = i(vctl)
  echo "fll_up_a $&v" >> ctl_op.txt
  alter vup dc = 0
  alter vdn dc = $&vd
  op
  let v = i(vctl)
  echo "fll_dn_a $&v" >> ctl_op.txt
  quit
.endc
