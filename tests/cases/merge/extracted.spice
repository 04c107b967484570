* two-finger switch drawn as alternating fingers, a pair split in two blocks, a lone driver
.subckt lesca_dco_core OUTP OUTN TAIL VDD VSS
X0 na g nb VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X1 nb g na VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X2 OUTP OUTN TAIL VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 TAIL OUTN OUTP VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 OUTN OUTP TAIL VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X5 gl g VSS VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X6 na nb VSS cap_cmim l=6.05u w=6.05u
Cw1 OUTP VSS 5.9e-14
.ends lesca_dco_core
