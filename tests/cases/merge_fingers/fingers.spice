* a made-up extraction for layout/merge_fingers.awk's test (not a netlist of the project)
.subckt cell a b g vdd gnd
X0 a g b gnd sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X1 b g a gnd sg13_lv_nmos ad=0.1p pd=1u as=0.7p ps=5u w=1u l=0.13u pre_layout=0
X2 a g b gnd sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X3 vdd g a vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X4 a b cap_cmim l=3u w=3u
X5 gnd g b gnd sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=3u w=1u l=0.13u pre_layout=0
X6 a a a gnd sg13_hv_nmos ad=0.2p pd=2u as=0.4p ps=3u w=1u l=0.45u pre_layout=0
X7 a a a gnd sg13_hv_nmos ad=0.6p pd=4u as=0.2p ps=1u w=1u l=0.45u pre_layout=0
X8 b g vdd vdd sg13_lv_pmos ad=0.4p pd=2u as=0 ps=0 w=2u l=0.13u pre_layout=0
X9 vdd g b vdd sg13_lv_pmos ad=0.6p pd=3u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X10 vdd g b vdd sg13_lv_pmos ad=0.6p pd=3u as=0 ps=0 w=2u l=0.13u pre_layout=0
C0 a gnd 1.5f
C1 b gnd 0.5f
.ends
