* a made-up extraction for layout/merge_fingers.awk's test (not a netlist of the project)
.subckt cell a b g vdd gnd
X0 a g b gnd sg13_lv_nmos ad=6e-13 pd=4e-06 as=2e-13 ps=1.5e-06 w=1u l=0.13u pre_layout=0 m=2
X2 a g b gnd sg13_lv_nmos ad=5e-13 pd=3e-06 as=3e-13 ps=2e-06 w=2u l=0.13u pre_layout=0 m=1
X3 a g vdd vdd sg13_lv_pmos ad=1e-12 pd=4e-06 as=1e-12 ps=4e-06 w=2u l=0.13u pre_layout=0 m=1
X4 a b cap_cmim l=3u w=3u
X5 b g gnd gnd sg13_lv_nmos ad=4e-13 pd=3e-06 as=2e-13 ps=2e-06 w=1u l=0.13u pre_layout=0 m=1
X6 a a a gnd sg13_hv_nmos ad=4e-13 pd=3e-06 as=3e-13 ps=2e-06 w=1u l=0.45u pre_layout=0 m=2
X8 b g vdd vdd sg13_lv_pmos ad=0 pd=0 as=0 ps=0 w=2u l=0.13u pre_layout=0 m=2
X9 b g vdd vdd sg13_lv_pmos ad=2e-13 pd=1e-06 as=6e-13 ps=3e-06 w=2u l=0.13u pre_layout=0 m=1
C0 a gnd 1.5f
C1 b gnd 0.5f
.ends
