# loop: 0 V sources in the blocks' supply feeds made the whole loop's operating point fail

**Seen.** To read each block's supply current in the loop bench, the analog top
(circuits/nossclk_analog.spice) fed every block group's vcc and vdd pins through a 0 V source of
its own (vcc -> vcc_vco and so on, 17 sources), every other connection as before. A development
deck of CI's typ lock pass (build/pwdev/dev.sp in the worktree, not kept: header.spice,
cells.spice and the pass's parameters of CI's clean-clone run of commit 9cd783c,
spec/loop/typ/, with the sampler and pump extracted by the project and every other block
schematic) stopped at its operating point: dynamic gmin stepping, true gmin stepping, source
stepping and the transient op all failed (`The operating point could not be simulated
successfully`, node voltages of 1e5 V and more). Copies of CI's lock passes at slow and fast,
cut to a 2 ps transient, failed in the same way. The same copies with the top of the tree
(no feeds) solved at all three corners, as in CI.
- Neither the order of the sources, their orientation, a `.nodeset` or an `.ic` of the fed nets
  at their supply, `gminfactor` 2 or 3, `itl1=500`, `gminsteps`, `srcsteps`, `noopiter`, `pivrel`
  0.1 or 0.01, `pivtol`, gmin at 5e-12 or 2e-11, nor `gshunt=1e-13` made it solve (typ).
- One source at a time: a vdd feed for sspd_cp, lockcmp, div4_tspc (either), pfd_dz or fll_cp
  alone failed; one for bias, refbuf, pulser, lpf or the first divider alone solved; all the vcc
  feeds without the vdd feeds solved. Shuffling the order of the top's instances (three orders,
  no feeds) solved each time.
- The default sparse solver (no KLU) solved the top with the 0 V sources by dynamic gmin stepping,
  but the bench runs KLU for its 1.4 times shorter transient (benches/loop.sp).
- ngspice's transient op (`optran 0 0 0 100p 2n 0`) solved it, but its end point is no DC point:
  the self-heating nodes (`.t`) of the output buffer's HBTs sat at 3.7 to 4.0 mV against 3.34 V
  at the DC solution, the oscillator's pair's at 10 to 13 mV against 3.2 to 3.3 V (the heating
  had not built up in its 2 ns), and the lock comparator's and both div4_tspc's latches lay the
  other way (typ).
- 1 milliohm resistors in place of the sources also failed; 10, 1 and 0.1 uohm solved (typ).

**Cause.** Numerical: KLU's pivoting at the operating point of a top whose off switches leave
PSP noise nodes and resistor-chain nodes of the extracted cell nearly floating (the singular
nodes reported move with the structure: xtop.pul, xtop.xsspd.net_21_6_n12_83,
n.xtop.xfcp.xnso.nsg13_lv_nmos#NOI). Splitting a supply net into nets joined by a 0 V source or a
milliohm changes the matrix's structure and so the pivot order; the top without feeds solves by
source stepping (typ, fast) or dynamic gmin stepping (slow). Not traced further.

**Fix (circuits/nossclk_analog.spice, benches/loop.sp, benches/loop_power.sh).** Each feed is a
1 uohm resistor (Rpcc_GROUP, Rpdd_GROUP), whose current ngspice saves as @r.xtop.rpcc_GROUP[i].
The top draws about 10 mA, so no feed drops more than 10 nV.

**Figures (development decks, schematic with the sampler and pump extracted by the project, CI's
cells.spice of commit 9cd783c; not a signoff run).**
- Operating point, against the top without feeds (2 ps copies of CI's lock passes, every node
  saved): typ, largest difference 0.25 mV (ib_fll, high impedance with the helper pump off), same
  latch states; slow, 12 uV; fast, the lock comparator's output latch the other way (ss_win 1.26 V
  against 0 at t = 0) and the held samples sp/sn 6.4 mV lower, every other node within 5 mV (the
  pump's bias nodes that hang on sp/sn), solved by dynamic gmin stepping where the top without
  feeds needed source stepping. The probe passes' operating points (the sub-sampling path off)
  solved at all three corners.
- Transient, typ (the lock pass's parameters, fll_en falling 2 cycles after the enable and div_en
  2 cycles later, 67 ns, 768 core-seconds, 11.5 s a ns; CI's lock pass took 11.7 s a ns beside
  seven other runs): up to the helper's shut-off it follows CI's lock pass, error at the first
  enabled instants 9.68546 and 9.60779 ps against 9.68561 and 9.60794 ps, the oscillator
  10.0001905 GHz over the 2 Tref before the enable in both, mean ctl over 22 to 35 ns 0.750525378
  against 0.750525408 V. At every time
  point the feeds' currents sum to the ideal supplies' within 2.6 nA (vcc) and 4.2 nA (vdd) of
  about 10 and 1.5 mA. Over the last 4 reference cycles (13 to 26 ns after div_en's fall) the
  groups sum to 13.7242787 mW against power_mw 13.72427883 mW.
- Transient, fast (CI's fast lock pass to 35.5 ns, 1.5 Tref after the enable, 640 core-seconds):
  the oscillator 9.80002687 GHz over the 2 Tref before the enable against CI's 9.80002735, the
  error at the first enabled instant 10.2540 ps against 10.2448 ps, mean ctl from 24 to 35 ns
  0.619462822 against 0.619462723 V: 9 fs and 0.5 kHz apart, where typ agreed to 0.15 fs (the
  lock comparator's latch and the held samples start elsewhere at fast, above). A whole loop run
  at the three corners (CI) gives the rows on the new top; they are not run here.
