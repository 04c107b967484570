* split inverter cut off in its second instance
.subckt cut_short IN OUT VDD VSS
XN0  OUT  IN   VSS  VSS  sg13_lv_nmos w=2u l=0.13u
XN1  OUT  IN   sg13_lv_nmos w=2u l=
