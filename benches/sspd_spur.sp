sspd_spur bench: the reference spur that the sampler and pump cell alone puts on the real tank
* Design aid for the reference spur (not a row; the row ref_spur is read from the loop bench). The
*   real oscillator (circuits/vco.spice) and coil run open loop, ctl held at 0.6 V by a source, in the
*   band of the corner's preset (benches/loop_presets.txt), loaded by the cell sspd_cp, the
*   first divider (div2_cml, enabled, its outputs on 20 fF) and the output buffer (outbuf, 50 fF a
*   side), as in the analog top. The cell is clocked as in the top: clk from the real reference
*   buffer (sine from 50 ohm, starting at its mean), pul/pulb from the real pulser (code 8), sp/sn
*   into the real lock comparator, every ib from the real bias block. The pump's out is the held
*   ctl source, so the loop's own ripple is left out: what remains is the cell's load and kicks.
* Writes sspd_spur.wave (v(tp), v(tn) over the whole run); benches/sspd_spur_post.sh runs
*   nossclk_meas spur on it over 10 reference periods after 8 ns, and prints spur_dbc, spur_k and
*   carrier_ghz.
.param bank = {vcc > 1.55 ? 15 : (vcc < 1.45 ? 1 : 7)}
.param tb0 = {(bank - 2*floor(bank/2))*vdd}
.param tb1 = {(floor(bank/2) - 2*floor(bank/4))*vdd}
.param tb2 = {(floor(bank/4) - 2*floor(bank/8))*vdd}
.param tb3 = {floor(bank/8)*vdd}
.param tfrom = 8n
.param tstop = {8n + 10/fref + 0.1n}
.csparam cs_fref = {fref}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vb0 b0 0 {tb0}
Vb1 b1 0 {tb1}
Vb2 b2 0 {tb2}
Vb3 b3 0 {tb3}
Vctl ctl 0 0.6
Ven en 0 {vdd}

Xbias en en ib_vco ib_sf ib_cp ib_d1 tb5 tb6 ib_ob tb8 vmid vcc vdd 0 bias
Rt5 tb5 0 10k
Rt6 tb6 0 10k
Rt8 tb8 0 10k

Xvco ctl b0 b1 b2 b3 tp tn ib_vco vcc 0 vco
Xcoil tp tn vcc 0 coil
Xd1 tp tn d1p d1n en ib_d1 vcc 0 div2_cml
Cd1p d1p 0 20f
Cd1n d1n 0 20f
Xob tp tn outp outn ib_ob vcc 0 outbuf
Cop outp 0 50f
Con outn 0 50f

Vref refsrc 0 sin({vdd/2} 0.4 {fref} 0.5n 0 0)
Rref refsrc ref_in 50
Xrefbuf ref_in clk vdd 0 refbuf
Cref clk 0 15f
Xpul clk en 0 0 0 en pul pulb vdd 0 pulser
Xsspd tp tn clk pul pulb ctl sp sn ib_sf ib_cp vcc vdd 0 sspd_cp
Xlock sp sn clk win vdd 0 lockcmp
Cwin win 0 5f

.ic v(tp)={vcc-0.01} v(tn)={vcc+0.01}
.options method=trap klu gmin=1e-11
.save v(tp) v(tn) v(clk)
.tran 1p {tstop} 0 1p
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata sspd_spur.wave v(tp) v(tn)
.endc
.end
