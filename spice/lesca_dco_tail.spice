* ============================================================================
* lesca_dco_tail.spice  DCO tail mirror, gate filter and start-up bypass
* ============================================================================
.subckt lesca_dco_tail TAIL IDCO EN VDD VSS

* ---------------------------------------------------------------- enable
XME1  ENB   EN    VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XME2  ENB   EN    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u

* ---------------------------------------------------------------- input diode and copy
* 100 uA at gm/ID 8.5 (4.2 uA/um, tables/pmos_gmid.csv at L 0.5 um). L 0.52 um gives
* four times the gate area of the first cut, so a quarter of its flicker.
XMP1  IDCO  IDCO  VDD   VDD   sg13_lv_pmos w=24u  l=0.52u ng=4
XMP2  PM    IDCO  VDD   VDD   sg13_lv_pmos w=24u  l=0.52u ng=4
* series enable of the first cut, leaves XMP2 0.32 V of VSD at slow
XMP3  ND    ENB   PM    VDD   sg13_lv_pmos w=4u   l=0.13u
* one 4 um finger of XMT
XMN1  ND    ND    VSS   VSS   sg13_lv_nmos w=4u   l=0.52u

* ---------------------------------------------------------------- gate filter
* 100 kohm and 13 pF give a corner of 124 kHz at typical and 154 kHz with passives bcs
* at -40 C. CF is 8670 um2. RF carries no DC current, so its own flicker does not appear.
XRF   ND    NG    VSS   rppd     w=0.5u l=194u
XCF   NG    VSS   cap_cmim w=93.1u l=93.1u
* L 1 um keeps the off leakage at 125 C below 1 nA, which is 0.1 mV across RF
XMD   NG    ENB   VSS   VSS   sg13_lv_nmos w=0.5u l=1u

* ---------------------------------------------------------------- one-shot
* RD and CD (0.22 us, CD 730 um2) end the boost 0.08 us after EN and open the bypass
* 0.17 us after EN at typical, 0.09 and 0.23 us at slow, inside the 0.3 us DCO wait.
XRD   EN    DLY   VSS   rppd     w=0.5u l=389u
XCD   DLY   VSS   cap_cmim w=27.1u l=27.1u
* Both inverters are long to limit the crowbar current while DLY ramps. The first is
* skewed low and ends the boost, the second is skewed high and opens the bypass.
XMI1  DLN1  DLY   VDD   VDD   sg13_lv_pmos w=0.3u l=2u
XMI2  DLN1  DLY   VSS   VSS   sg13_lv_nmos w=1u   l=0.5u
XMJ1  DLN2  DLY   VDD   VDD   sg13_lv_pmos w=2u   l=0.5u
XMJ2  DLN2  DLY   VSS   VSS   sg13_lv_nmos w=0.3u l=1u
* minimum gates, their only loads are the switch gates
XMA1  BYPB  EN    VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XMA2  BYPB  DLN2  VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XMA3  BYPB  EN    NA    VSS   sg13_lv_nmos w=1u   l=0.13u
XMA4  NA    DLN2  VSS   VSS   sg13_lv_nmos w=1u   l=0.13u
XMB1  BYP   BYPB  VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XMB2  BYP   BYPB  VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u
XMB3  BYPD  BYP   VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XMB4  BYPD  BYP   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u
XMC1  BSTB  EN    VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XMC2  BSTB  DLN1  VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XMC3  BSTB  EN    NC    VSS   sg13_lv_nmos w=1u   l=0.13u
XMC4  NC    DLN1  VSS   VSS   sg13_lv_nmos w=1u   l=0.13u
XMC5  BST   BSTB  VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XMC6  BST   BSTB  VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u
XMC7  BSTD  BST   VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XMC8  BSTD  BST   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u

* ---------------------------------------------------------------- bypass
* The PMOS half is driven from BYPD, one gate after BYP, so that both halves open together
* and their channel charges cancel. Driven from BYPB, the PMOS opened first and left NG
* 1 mV high. Both halves are wide because ND and NG sit near 0.6 V, which leaves little
* overdrive at slow.
XMS1  ND    BYP   NG    VSS   sg13_lv_nmos w=16u  l=0.13u
XMS2  ND    BYPD  NG    VDD   sg13_lv_pmos w=24u  l=0.13u

* ---------------------------------------------------------------- boost
* For the first 0.08 us a 4x copy of the input branch and a 4x diode join ND, so CF charges
* at 500 uA through one fifth of the diode impedance. The bypass then stays closed for
* about 0.1 us on XMN1 alone, so that a mismatch between the diodes does not stay on NG.
* XMP5 is turned off from BSTD, after XMS3 and XMS4 have opened. Turned off from BSTB, it
* left XMN2 on ND without its current and pulled the tail 4% low at slow.
XMP4  PB    IDCO  VDD   VDD   sg13_lv_pmos w=96u  l=0.52u ng=16
XMP5  NB    BSTD  PB    VDD   sg13_lv_pmos w=16u  l=0.13u
XMN2  NB    NB    VSS   VSS   sg13_lv_nmos w=16u  l=0.52u ng=4
XMS3  NB    BST   ND    VSS   sg13_lv_nmos w=16u  l=0.13u
XMS4  NB    BSTB  ND    VDD   sg13_lv_pmos w=16u  l=0.13u

* ---------------------------------------------------------------- tail
* 44 x MN1 gives 4.6 mA at 26 uA/um, gm/ID 6.6 (tables/nmos_gmid.csv at L 0.5 um). At slow
* the knee is near 0.35 V, 0.25 V below the tail node. W is that of the first cut, so the
* drain capacitance on TAIL is unchanged.
XMT   TAIL  NG    VSS   VSS   sg13_lv_nmos w=176u l=0.52u ng=44

* ---------------------------------------------------------------- wires
Cwire_ng    NG    VSS  10f  $ estimated wire load
Cwire_nd    ND    VSS  10f  $ estimated wire load
Cwire_nb    NB    VSS  5f   $ estimated wire load
Cwire_idco  IDCO  VSS  15f  $ estimated wire load
Cwire_dly   DLY   VSS  2f   $ estimated wire load
Cwire_byp   BYP   VSS  5f   $ estimated wire load
Cwire_bypd  BYPD  VSS  5f   $ estimated wire load
Cwire_bypb  BYPB  VSS  3f   $ estimated wire load
Cwire_bst   BST   VSS  3f   $ estimated wire load
Cwire_bstd  BSTD  VSS  3f   $ estimated wire load
Cwire_bstb  BSTB  VSS  5f   $ estimated wire load
.ends lesca_dco_tail
