X0 a g b gnd sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.13u m=2
