* ============================================================================
* lesca_cml2cmos.spice  CML to rail-to-rail strobe buffer
* ============================================================================
.subckt lesca_cml2cmos INP INN OUT VDD VSS

* ---------------------------------------------------------------- self-biased input
* INN is not used inside. Each divider output drives the INP of exactly one
* buffer, so the four divider nodes stay equally loaded.
* 150 fF against about 25 fF at gate1 passes 0.85 of the CML swing
XCIN   INP    gate1  cap_cmim w=10u l=10u
* about 8 kohm, so the bias settles within 2 ns of start
XRFB   out1   gate1  VSS      rppd w=0.5u l=15u
XMN1   out1   gate1  VSS    VSS  sg13_lv_nmos w=3u   l=0.13u
XMP1   out1   gate1  VDD    VDD  sg13_lv_pmos w=7.5u l=0.13u

* ---------------------------------------------------------------- inverter chain
* P/N of 3 sets the second trip above the first and brings the duty to 50 %
XMN2   out2   out1   VSS    VSS  sg13_lv_nmos w=2u   l=0.13u
XMP2   out2   out1   VDD    VDD  sg13_lv_pmos w=6u   l=0.13u
* fanout near 3 a stage, inv_n1_p2 rows of tables/inverter_delay.csv
XMN3   out3   out2   VSS    VSS  sg13_lv_nmos w=4u   l=0.13u
XMP3   out3   out2   VDD    VDD  sg13_lv_pmos w=10u  l=0.13u
XMN4   OUT    out3   VSS    VSS  sg13_lv_nmos w=8u   l=0.13u
XMP4   OUT    out3   VDD    VDD  sg13_lv_pmos w=20u  l=0.13u

* ---------------------------------------------------------------- wire loads
Cwire_gate1 gate1  VSS  1f   $ estimated wire load
Cwire_out1  out1   VSS  1f   $ estimated wire load
Cwire_out2  out2   VSS  1f   $ estimated wire load
Cwire_out3  out3   VSS  2f   $ estimated wire load
Cwire_out   OUT    VSS  5f   $ estimated wire load

.ends lesca_cml2cmos
