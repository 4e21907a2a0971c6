* The cells of bench loop
* refbuf
.subckt refbuf in out vdd gnd
.ends refbuf
