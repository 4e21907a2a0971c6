* The cells of bench vco
* refbuf
.subckt refbuf in out vdd gnd
.ends refbuf
