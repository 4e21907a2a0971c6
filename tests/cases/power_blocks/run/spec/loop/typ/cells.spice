* The cells of bench loop
* sspd_cp, extracted by the project
* sspd_cp
.subckt sspd_cp vp vn clk pul pulb out sp sn ib_sf ib_cp vcc vdd gnd
.ends sspd_cp
* refbuf
.subckt refbuf in out vdd gnd
.ends refbuf
