* ============================================================================
* lesca_refbuf.spice  reference clock squaring buffer
* ============================================================================
.subckt lesca_refbuf IN OUT VDD VSS

* ---------------------------------------------------------------- input stage
* 1.5 x inv_n1_p2, about 5 fF on the 50 ohm source, tables/inverter_delay.csv
XP1   MID  IN   VDD  VDD  sg13_lv_pmos w=3u    l=0.13u
XN1   MID  IN   VSS  VSS  sg13_lv_nmos w=1.5u  l=0.13u

* ---------------------------------------------------------------- output stage
* 6 x inv_n1_p2 for about 45 fF (sampler clock, logic clock, wire)
XP2   OUT  MID  VDD  VDD  sg13_lv_pmos w=12u   l=0.13u
XN2   OUT  MID  VSS  VSS  sg13_lv_nmos w=6u    l=0.13u

* ---------------------------------------------------------------- wires
Cwire_mid  MID  VSS  1f   $ estimated wire load
Cwire_out  OUT  VSS  10f  $ estimated wire load
.ends lesca_refbuf
