* ============================================================================
* lesca_dco_core.spice  switched cmim bank and NMOS cross-coupled pair
* ============================================================================

* ---------------------------------------------------------------- bank unit
* Sized from "Analysis of Phase Noise Degradation Considering Switch Transistor
* Capacitances for CMOS Voltage Controlled Oscillators", sections 2.3 and 3.2.
* Eq. 41 with alpha 0.28 and a 19% range puts 1.53 times the fixed tank
* capacitance in the bank, 1.73 pF a side in 31 units. One unit alone has
* alpha 0.28 and Q 102 on at 3.12 GHz (typical), eq. 44 then gives 217 at the
* core ports against 203 simulated.
.subckt lesca_bank_unit OUTP OUTN G GB VSS
XCA   OUTP  A     cap_cmim w=6.05u l=6.05u
XCB   OUTN  B     cap_cmim w=6.05u l=6.05u
* 655 ohm um at VGS 1.2 V, so 18 ohm on
XSW   A     G     B     VSS   sg13_lv_nmos w=36u l=0.13u ng=12
* A and B follow GB through 40 kohm. They sit at VSS when on for the full VGS, and at
* VDD when off to reverse-bias the junctions and cut the off capacitance. Shorter
* resistors pull the off-state Q of the unit below 20.
XRA   A     GB    VSS   rppd w=0.5u l=76u
XRB   B     GB    VSS   rppd w=0.5u l=76u
.ends lesca_bank_unit

.subckt lesca_dco_core OUTP OUTN TAIL B0 B1 B2 B3 B4 VDD VSS

* ---------------------------------------------------------------- cross-coupled pair
* 17 uA/um at 2.2 mA a side, gm/ID 11 (L 0.13 um, VGS 0.575 V, tables/nmos_gmid.csv).
* Band 31 at slow needs 9 mS, and a 3 mV start grows with a 1.1 ns time constant,
* a gain margin of about 1.9.
XM1   OUTP  OUTN  TAIL  VSS   sg13_lv_nmos w=128u l=0.13u ng=32
XM2   OUTN  OUTP  TAIL  VSS   sg13_lv_nmos w=128u l=0.13u ng=32

* ---------------------------------------------------------------- fixed tank capacitance
* Split in two and reversed so that the bottom-plate parasitic loads both sides alike.
XCF1  OUTP  OUTN  cap_cmim w=16.7u l=16.7u
XCF2  OUTN  OUTP  cap_cmim w=16.7u l=16.7u

* ---------------------------------------------------------------- bit drivers
* An off gate is held at GL, near VDD/4, not at VSS. Its switch nodes ride on
* VDD with the tank, and against a grounded gate they reach 1.66 V at band 0, fast.
XRGH  VDD   GL    VSS   rppd     w=0.5u l=23.1u
XRGL  GL    VSS   VSS   rppd     w=0.5u l=7.7u
XCGL  GL    VSS   cap_cmim w=25.8u l=25.8u

XDB0P  GB0   B0    VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u
XDB0N  GB0   B0    VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u
XDG0P  G0    GB0   VDD   VDD   sg13_lv_pmos w=2u   l=0.13u
XDG0N  G0    GB0   GL    VSS   sg13_lv_nmos w=1u   l=0.13u

XDB1P  GB1   B1    VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u
XDB1N  GB1   B1    VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u
XDG1P  G1    GB1   VDD   VDD   sg13_lv_pmos w=2u   l=0.13u
XDG1N  G1    GB1   GL    VSS   sg13_lv_nmos w=1u   l=0.13u

XDB2P  GB2   B2    VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u
XDB2N  GB2   B2    VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u
XDG2P  G2    GB2   VDD   VDD   sg13_lv_pmos w=2u   l=0.13u
XDG2N  G2    GB2   GL    VSS   sg13_lv_nmos w=1u   l=0.13u

XDB3P  GB3   B3    VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u
XDB3N  GB3   B3    VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u
XDG3P  G3    GB3   VDD   VDD   sg13_lv_pmos w=2u   l=0.13u
XDG3N  G3    GB3   GL    VSS   sg13_lv_nmos w=1u   l=0.13u

XDB4P  GB4   B4    VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u
XDB4N  GB4   B4    VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u
XDG4P  G4    GB4   VDD   VDD   sg13_lv_pmos w=2u   l=0.13u
XDG4N  G4    GB4   GL    VSS   sg13_lv_nmos w=1u   l=0.13u

* ---------------------------------------------------------------- bank, 31 units
XU0_0  OUTP  OUTN  G0    GB0   VSS   lesca_bank_unit

XU1_0  OUTP  OUTN  G1    GB1   VSS   lesca_bank_unit
XU1_1  OUTP  OUTN  G1    GB1   VSS   lesca_bank_unit

XU2_0  OUTP  OUTN  G2    GB2   VSS   lesca_bank_unit
XU2_1  OUTP  OUTN  G2    GB2   VSS   lesca_bank_unit
XU2_2  OUTP  OUTN  G2    GB2   VSS   lesca_bank_unit
XU2_3  OUTP  OUTN  G2    GB2   VSS   lesca_bank_unit

XU3_0  OUTP  OUTN  G3    GB3   VSS   lesca_bank_unit
XU3_1  OUTP  OUTN  G3    GB3   VSS   lesca_bank_unit
XU3_2  OUTP  OUTN  G3    GB3   VSS   lesca_bank_unit
XU3_3  OUTP  OUTN  G3    GB3   VSS   lesca_bank_unit
XU3_4  OUTP  OUTN  G3    GB3   VSS   lesca_bank_unit
XU3_5  OUTP  OUTN  G3    GB3   VSS   lesca_bank_unit
XU3_6  OUTP  OUTN  G3    GB3   VSS   lesca_bank_unit
XU3_7  OUTP  OUTN  G3    GB3   VSS   lesca_bank_unit

XU4_0  OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_1  OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_2  OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_3  OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_4  OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_5  OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_6  OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_7  OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_8  OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_9  OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_10 OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_11 OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_12 OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_13 OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_14 OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit
XU4_15 OUTP  OUTN  G4    GB4   VSS   lesca_bank_unit

* ---------------------------------------------------------------- dummies
* The end columns of the drawn array. Their plates sit on the tank, their switches are
* off and their switch nodes are held at VSS.
XUD0   OUTP  OUTN  VSS   VSS   VSS   lesca_bank_unit
XUD1   OUTP  OUTN  VSS   VSS   VSS   lesca_bank_unit
.ends lesca_dco_core
