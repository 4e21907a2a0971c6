* The cells of bench sspd
* refbuf
.subckt refbuf in out vdd gnd
.ends refbuf
