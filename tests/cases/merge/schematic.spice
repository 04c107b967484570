* schematic of the merge case
.subckt lesca_dco_core OUTP OUTN TAIL VDD VSS
XM1   OUTP  OUTN  TAIL  VSS   sg13_lv_nmos w=8u l=0.13u ng=2
XM2   OUTN  OUTP  TAIL  VSS   sg13_lv_nmos w=4u l=0.13u ng=1
XSW   na    g     nb    VSS   sg13_lv_nmos w=6u l=0.13u ng=2
XSW2  na    g     nb    VSS   sg13_lv_nmos w=6u l=0.13u ng=2
XG    gl    g     VSS   VSS   sg13_lv_nmos w=1u l=0.13u
.ends lesca_dco_core
