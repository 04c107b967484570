* ============================================================================
* lesca_bias.spice  beta-multiplier bias with two current sinks
* ============================================================================
.subckt lesca_bias VDD VSS EN IDCO IDIV

* ---------------------------------------------------------------- enable
XMI1  ENB  EN   VDD  VDD  sg13_lv_pmos w=1u    l=0.13u
XMI2  ENB  EN   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u

* ---------------------------------------------------------------- core
* L is 0.5 um rather than 1 um because the gate load on VN set a 30 ns settling
* tail at the slow corner and a 50 % overshoot at the fast corner.
* 25 uA a branch, gm/ID 10 at L 0.5 um (9.4 uA/um), tables/nmos_gmid.csv
XMN1  VN   VN   VSS  VSS  sg13_lv_nmos w=2.5u  l=0.5u
* K = 4, so that gm of MN1 is about 1/RS
XMN2  VP   VN   VS   VSS  sg13_lv_nmos w=10u   l=0.5u
* gm/ID 7.7 at L 0.5 um (5.2 uA/um), tables/pmos_gmid.csv
XMP1  VN   VP   VDD  VDD  sg13_lv_pmos w=5u    l=0.5u
XMP2  VP   VP   VDD  VDD  sg13_lv_pmos w=5u    l=0.5u
* about 7 kohm, trimmed for 100 uA out at typical
XRS   VS   VSS  VSS  rppd w=1u l=26u

* ---------------------------------------------------------------- start-up
* MS3 is a weak pull-up that MS2 overrides once VN rises,
* so MS1 only conducts while the core sits at zero current.
XMS1  VP   X    VN   VSS  sg13_lv_nmos w=1u    l=0.5u
XMS2  X    VN   VSS  VSS  sg13_lv_nmos w=2u    l=0.5u
XMS3  X    ENB  VDD  VDD  sg13_lv_pmos w=0.3u  l=4u

* ---------------------------------------------------------------- disable
XMD1  VP   EN   VDD  VDD  sg13_lv_pmos w=1u    l=0.13u
XMD2  VN   ENB  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u
XMD3  X    ENB  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u

* ---------------------------------------------------------------- outputs
* 4 x MN1, 100 uA each into the consumer's diode-connected PMOS
XMO1  IDCO VN   VSS  VSS  sg13_lv_nmos w=10u   l=0.5u
XMO2  IDIV VN   VSS  VSS  sg13_lv_nmos w=10u   l=0.5u

* ---------------------------------------------------------------- wires
Cwire_vn    VN    VSS  5f   $ estimated wire load
Cwire_vp    VP    VSS  3f   $ estimated wire load
Cwire_idco  IDCO  VSS  20f  $ estimated wire load
Cwire_idiv  IDIV  VSS  20f  $ estimated wire load
.ends lesca_bias
