nossclk behavioural loop: a design aid for the first-cut loop parameters (not a signed-off bench)
* Run: make loop-behavioural   (or: ngspice -b benches/loop_behavioural.sp from the project root)
*
* What it is. The sub-sampling loop of "A Low Noise Sub-Sampling PLL in Which Divider Noise is
* Eliminated and PD/CP Noise is Not Multiplied by N^2", Sections III-A to III-C, with ideal
* behavioural blocks and the gains the transistor blocks are designed to give:
*   sampler  holds A*sin(theta) at each rising reference edge, theta = oscillator excess phase (rad)
*   pump     -Gm * v(hold) for tau after each edge (pulsed gain control, Section III-C)
*   filter   ctl: C2 to ground; R in series with C1 to ground (the block lpf)
*   vco      d(theta)/dt = 2*pi*Kvco*(ctl - ctl0): the excess phase against 32 * fref
* so that, averaged over a reference period, the detector gain is Kss = Gm*A*tau/Tref (A/rad)
* and the open loop is L(s) = Kss * Z(s) * 2*pi*Kvco / s, with no division by N.
*
* Part 1 (.ac): the averaged linear loop, open and closed: crossover, phase margin, -3 dB bandwidth.
* Part 2 (.tran): the sampled loop from a preset 5 ps phase error (the transistor loop's start),
*   for the settling of the phase error over 120 reference cycles.
* Behavioural B sources and an S switch are used here only: the IP's blocks are transistors.

.param fref=312.5e6 tref={1/fref}
* First-cut gains (docs/interfaces.md "Loop targets"); replaced by measured block figures later.
.param kvco=150e6          ; Hz/V, one band near its middle
.param amp=0.7             ; V, differential peak of the tank as the sampler holds it
.param gm=30e-6            ; A/V, pump output current per volt of (sp - sn)
.param tau=180e-12         ; s, pulse width
.param rf=12k c1f=20p c2f=1.5p
.param kss={gm*amp*tau/tref}
.param theta0={2*3.14159265*5e-12*10e9}  ; 5 ps of oscillator phase at 10 GHz, in rad

* ---- Part 1: averaged linear loop (phase domain) ----
* open loop: the detector sees theta_in - theta_fb, with the feedback path cut at node tfb
Vin  tin 0 dc 0 ac 1
Gpd  0 ctla tin tfb_open {kss}
Ra   ctla n1a {rf}
C1a  n1a 0 {c1f}
C2a  ctla 0 {c2f}
Gvco 0 tout ctla 0 {2*3.14159265*kvco}
Cint tout 0 1
Rleak tout 0 1e12
Vopen tfb_open 0 dc 0
* closed loop: the same, with theta_fb = theta_out
Vinc tinc 0 dc 0 ac 1
Gpdc 0 ctlc tinc toutc {kss}
Rc   ctlc n1c {rf}
C1c  n1c 0 {c1f}
C2c  ctlc 0 {c2f}
Gvcc 0 toutc ctlc 0 {2*3.14159265*kvco}
Cintc toutc 0 1
Rleakc toutc 0 1e12

* ---- Part 2: sampled loop in time ----
* reference edges: a short track pulse at each rising edge (the sampler's hold instant)
Vtrk trk 0 pulse(0 1 {tref/2} 5p 5p 20p {tref})
* pulse that gates the pump: starts 50 ps after the hold, lasts tau
Vpul pul 0 pulse(0 1 {tref/2+50p} 5p 5p {tau} {tref})
* oscillator excess phase theta (V = rad) and the tank as the sampler sees it
Gph  0 th ctl 0 {2*3.14159265*kvco}
Cth  th 0 1 ic={theta0}
Rth  th 0 1e15
Btank tank 0 v={amp}*sin(v(th))
Strk tank hold trk 0 swmod
.model swmod sw vt=0.5 vh=0.01 ron=10 roff=1e15
Chold hold 0 100f
* pump: current out of ctl, Gm times the held error, during the pulse
Bcp  ctl 0 i={gm}*v(hold)*(v(pul)>0.5 ? 1 : 0)
Rt   ctl n1 {rf}
C1t  n1 0 {c1f} ic=0
C2t  ctl 0 {c2f} ic=0

.options method=trap
.csparam tref={tref} kss={kss} tau={tau}
.control
  set noaskquit
  ac dec 200 1e4 1e9
  meas ac fc_hz when vdb(tout)=0
  let ph = 180/pi*cph(v(tout))
  meas ac ph_c find ph when vdb(tout)=0
  let pm_deg = 180 + ph_c
  let fc_mhz = fc_hz/1e6
  meas ac bw3_hz when vdb(toutc)=-3 fall=last
  let bw_mhz = bw3_hz/1e6
  let kss_ua_per_rad = kss*1e6
  echo "kss_ua_per_rad = $&kss_ua_per_rad"
  echo "fc_mhz = $&fc_mhz"
  echo "pm_deg = $&pm_deg"
  echo "bw_mhz = $&bw_mhz"
  let tstop = 120*tref
  set tstop = $&tstop
  tran 20p $tstop uic
  let t40 = 40*tref
  let t80 = 80*tref
  let tstop = 120*tref
  let err_ps = v(th)/(2*pi*10e9)*1e12
  meas tran err_40 find err_ps at=$&t40
  meas tran err_80 find err_ps at=$&t80
  meas tran err_120 find err_ps at=$&tstop
  echo "err_ps at 40, 80, 120 cycles = $&err_40 $&err_80 $&err_120"
  wrdata loop_behavioural_err.txt err_ps
.endc
.end
