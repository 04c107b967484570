* pair with one instance a device, and neighbours that differ in nets or size
.subckt single_pair INP INN OUTP OUTN TAIL VDD VSS
XN   OUTP  INP  TAIL  VSS   sg13_lv_nmos w=2u   l=0.26u m=4
XNC  OUTN  INN  TAIL  VSS   sg13_lv_nmos w=2u   l=0.26u m=4
XNB  OUTP  INP  TAIL  TAIL  sg13_lv_nmos w=2u   l=0.26u
XP   OUTP  INP  VDD   VDD   sg13_lv_pmos w=20u  l=0.13u ng=16
XPW  OUTP  INP  VDD   VDD   sg13_lv_pmos w=10u  l=0.13u
XPL  OUTP  INP  VDD   VDD
+    sg13_lv_pmos w=20u l=0.26u
XC   OUTP  VSS  cap_cmim w=8u l=8u
.ends single_pair
