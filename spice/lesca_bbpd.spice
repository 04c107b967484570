* ============================================================================
* lesca_bbpd.spice  StrongARM bang-bang sampler with NOR latch
* ============================================================================
.subckt lesca_bbpd CK D DB Q QB VDD VSS

* ---------------------------------------------------------------- sampler
* tail, about 1.4 mA peak at full rail (352 uA/um at L 0.13 um, tables/nmos_gmid.csv)
XM0   T    CK   VSS  VSS  sg13_lv_nmos w=4u    l=0.13u
* input pair, near the balance point both inputs sit at VDD/2
XM1   DI   D    T    VSS  sg13_lv_nmos w=2u    l=0.13u
XM2   DBI  DB   T    VSS  sg13_lv_nmos w=2u    l=0.13u
* Rail-to-rail inputs turn one input device fully off within 50 ps of the edge.
* These keep a path to the tail on both sides, so a late decision still regenerates.
XM11  DI   CK   T    VSS  sg13_lv_nmos w=0.5u  l=0.13u
XM12  DBI  CK   T    VSS  sg13_lv_nmos w=0.5u  l=0.13u
* regenerative pair
XM3   OD   ODB  DI   VSS  sg13_lv_nmos w=1.5u  l=0.13u
XM4   ODB  OD   DBI  VSS  sg13_lv_nmos w=1.5u  l=0.13u
XM5   OD   ODB  VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u
XM6   ODB  OD   VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u

* ---------------------------------------------------------------- precharge
* DI and DBI are precharged too, to avoid a memory of the last decision
XM7   OD   CK   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u
XM8   ODB  CK   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u
XM9   DI   CK   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u
XM10  DBI  CK   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u

* ---------------------------------------------------------------- isolation
* The sampler sees only these inverters, whose load does not depend on the latch
* state. A NAND latch on OD and ODB gave 4 ps of hysteresis.
XI1   SET  OD   VDD  VDD  sg13_lv_pmos w=1u    l=0.13u
XI2   SET  OD   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u
XI3   RST  ODB  VDD  VDD  sg13_lv_pmos w=1u    l=0.13u
XI4   RST  ODB  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u

* ---------------------------------------------------------------- latch
* NOR latch, SET high (D won) sets Q
XL1   L1   RST  VDD  VDD  sg13_lv_pmos w=3u    l=0.13u
XL2   Q    QB   L1   VDD  sg13_lv_pmos w=3u    l=0.13u
XL3   Q    RST  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u
XL4   Q    QB   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u
XL5   L2   SET  VDD  VDD  sg13_lv_pmos w=3u    l=0.13u
XL6   QB   Q    L2   VDD  sg13_lv_pmos w=3u    l=0.13u
XL7   QB   SET  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u
XL8   QB   Q    VSS  VSS  sg13_lv_nmos w=1u    l=0.13u

* ---------------------------------------------------------------- wires
Cwire_od   OD   VSS  1f  $ estimated wire load
Cwire_odb  ODB  VSS  1f  $ estimated wire load
Cwire_q    Q    VSS  5f  $ estimated wire load
Cwire_qb   QB   VSS  5f  $ estimated wire load
.ends lesca_bbpd
