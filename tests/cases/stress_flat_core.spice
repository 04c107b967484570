* flat core as an extraction writes it: merged pair, one switch with its plates, no unit names
.subckt lesca_dco_core OUTP OUTN TAIL B0 B1 B2 B3 B4 VDD VSS
XM1 TAIL OUTN OUTP VSS sg13_lv_nmos w=128u l=0.13u ng=32
XM2 OUTN OUTP TAIL VSS sg13_lv_nmos w=128u l=0.13u ng=32
X0 net_1_79_n1_5 g4 net_2_26_n1_5 VSS sg13_lv_nmos w=36u l=0.13u ng=12
X3 OUTP net_1_79_n1_5 cap_cmim l=6.05u w=6.05u
X4 OUTN net_2_26_n1_5 cap_cmim l=6.05u w=6.05u
X9 g4 gb4 gl VSS sg13_lv_nmos w=1u l=0.13u ng=1
Cw1 OUTP VSS 5.9e-14
Rfloat0 net_5_75_12 0 1e15
.ends lesca_dco_core
