* ============================================================================
* lesca_dco_tail.spice  DCO tail mirror, gate filter and start-up bypass
* ============================================================================
.subckt lesca_dco_tail TAIL IDCO EN VDD VSS

* ---------------------------------------------------------------- enable
XME1  ENB   EN    VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XME2  ENB   EN    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u

* ---------------------------------------------------------------- input diode and copy
* 100 uA at gm/ID 8.3, L 0.52 um for four times the gate area of the first cut
XMP1  IDCO  IDCO  VDD   VDD   sg13_lv_pmos w=24u  l=0.52u ng=4
XMP2  PM    IDCO  VDD   VDD   sg13_lv_pmos w=24u  l=0.52u ng=4
* series enable, sized for a 20 mV drop at 100 uA
XMP3  ND    ENB   PM    VDD   sg13_lv_pmos w=4u   l=0.13u
* one 4 um finger of XMT
XMN1  ND    ND    VSS   VSS   sg13_lv_nmos w=4u   l=0.52u

* ---------------------------------------------------------------- gate filter
* 100 kohm and 13 pF give a corner of 122 kHz at typical and 153 kHz with passives bcs
* at -40 C. CF is 8670 um2. RF carries no DC current, so its own flicker does not appear.
XRF   ND    NG    VSS   rppd     w=0.5u l=194u
XCF   NG    VSS   cap_cmim w=93.1u l=93.1u
* L 1 um keeps the off leakage at 125 C below 1 nA, which is 0.1 mV across RF
XMD   NG    ENB   VSS   VSS   sg13_lv_nmos w=0.5u l=1u

* ---------------------------------------------------------------- one-shot
* RD and CD (0.24 us, CD 800 um2) hold the bypass closed for 0.14 us after EN at typical
* and 0.18 us at slow, inside the 0.3 us DCO wait.
XRD   EN    DLY   VSS   rppd     w=0.5u l=389u
XCD   DLY   VSS   cap_cmim w=28.3u l=28.3u
* long devices limit the crowbar current while DLY ramps through the threshold
XMI1  DLN   DLY   VDD   VDD   sg13_lv_pmos w=0.6u l=0.5u
XMI2  DLN   DLY   VSS   VSS   sg13_lv_nmos w=0.3u l=0.5u
XMA1  BYPB  EN    VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XMA2  BYPB  DLN   VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XMA3  BYPB  EN    NA    VSS   sg13_lv_nmos w=1u   l=0.13u
XMA4  NA    DLN   VSS   VSS   sg13_lv_nmos w=1u   l=0.13u
XMB1  BYP   BYPB  VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XMB2  BYP   BYPB  VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u
XMB3  BYPD  BYP   VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XMB4  BYPD  BYP   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u

* ---------------------------------------------------------------- bypass
* The PMOS halves are driven from BYPD, one gate after BYP, so that both halves open
* together and their channel charges cancel. Driven from BYPB, the PMOS opened first and
* left NG 1 mV high. The switches are wide because both sit near 0.6 V with little
* overdrive at slow.
XMS1  ND    BYP   NG    VSS   sg13_lv_nmos w=16u  l=0.13u
XMS2  ND    BYPD  NG    VDD   sg13_lv_pmos w=24u  l=0.13u

* ---------------------------------------------------------------- boost
* While the bypass is closed a 4x copy of the input branch and a 4x diode join ND, so CF
* charges at 500 uA through one fifth of the diode impedance. The current density in the
* diodes is the same with and without the boost, so ND keeps its value when it leaves.
XMP4  PB    IDCO  VDD   VDD   sg13_lv_pmos w=96u  l=0.52u ng=16
XMP5  NB    BYPD  PB    VDD   sg13_lv_pmos w=16u  l=0.13u
XMN2  NB    NB    VSS   VSS   sg13_lv_nmos w=16u  l=0.52u ng=4
XMS3  NB    BYP   ND    VSS   sg13_lv_nmos w=16u  l=0.13u
XMS4  NB    BYPD  ND    VDD   sg13_lv_pmos w=16u  l=0.13u

* ---------------------------------------------------------------- tail
* 44 x MN1 gives 4.6 mA at 26 uA/um. L 0.52 um leaves 0.2 V of VDS above the knee at slow
* with the tail node near 0.6 V, and keeps the drain area of the first cut.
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
.ends lesca_dco_tail
