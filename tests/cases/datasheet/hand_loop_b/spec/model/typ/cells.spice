* The cells of bench model
* refbuf
.subckt refbuf in out vdd gnd
.ends refbuf
