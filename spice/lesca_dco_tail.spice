* ============================================================================
* lesca_dco_tail.spice  DCO tail mirror with gate noise filter
* ============================================================================
.subckt lesca_dco_tail TAIL IDCO EN VDD VSS

* ---------------------------------------------------------------- enable
XME1  ENB   EN    VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XME2  ENB   EN    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u

* ---------------------------------------------------------------- input diode and copy
* 100 uA at gm/ID 8.3, 7.9 uA/um (L 0.26 um, VSG 0.6 V, tables/pmos_gmid.csv)
XMP1  IDCO  IDCO  VDD   VDD   sg13_lv_pmos w=12u  l=0.26u ng=2
XMP2  PM    IDCO  VDD   VDD   sg13_lv_pmos w=12u  l=0.26u ng=2
XMP3  ND    ENB   PM    VDD   sg13_lv_pmos w=4u   l=0.13u
XMN1  ND    ND    VSS   VSS   sg13_lv_nmos w=4u   l=0.26u

* ---------------------------------------------------------------- gate filter
* 10 kohm and 1 pF. The tail is within 1% of its final current 0.11 us after EN at slow.
XRF   ND    NG    VSS   rppd     w=0.5u l=19u
XCF   NG    VSS   cap_cmim w=25.8u l=25.8u
XMD   NG    ENB   VSS   VSS   sg13_lv_nmos w=1u   l=0.13u

* ---------------------------------------------------------------- tail
* 44 x MN1 gives 4.4 mA, 25 uA/um, VDSAT about 0.24 V (L 0.26 um, tables/nmos_gmid.csv)
XMT   TAIL  NG    VSS   VSS   sg13_lv_nmos w=176u l=0.26u ng=44

Cwire_ng    NG    VSS  5f   $ estimated wire load
Cwire_idco  IDCO  VSS  10f  $ estimated wire load
.ends lesca_dco_tail
