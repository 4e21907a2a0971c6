X0 a g b gnd sg13_lv_nmos pd=3u as=0.3p ps=2u w=1u l=0.13u
