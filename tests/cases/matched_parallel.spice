* inverter whose NMOS is split into parallel instances
.subckt split_inverter IN OUT VDD VSS
XN0  OUT  IN   VSS  VSS  sg13_lv_nmos w=2u     l=0.13u
XN1  VSS  IN   OUT  VSS  sg13_lv_nmos w=2000n  l=0.13u
XP   OUT  IN   VDD  VDD  sg13_lv_pmos w=4u     l=0.13u
.ends split_inverter
