* ============================================================================
* stress_tank.spice  small tank hierarchy for the stress netlist reader
* ============================================================================
.subckt unit OUTP OUTN G VSS
XC1   OUTP  A     cap_cmim w=6u l=6u
XC2   OUTN  B     cap_cmim w=6u l=6u
XSW   A     G     B     VSS   sg13_lv_nmos w=36u l=0.13u ng=12
.ends unit

.subckt tank OUTP OUTN TAIL G
+ VDD VSS
XM1   OUTP  OUTN  TAIL  VSS   sg13_lv_nmos w=128u l=0.13u ng=32 $ cross pair
XM2   OUTN  OUTP  TAIL  VSS   sg13_lv_nmos w=128u l=0.13u ng=32
XU0   OUTP  OUTN  G     VSS   unit
XCD   VDD   VSS   cap_cmim w=20u l=20u
XDRV  G     VDD   VSS   VSS   sg13_lv_nmos w=1u l=0.13u
XTHK  OUTP  G     VSS   VSS   sg13_hv_nmos w=1u l=0.45u
.ends tank
