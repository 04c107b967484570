* ============================================================================
* lesca_cml2cmos.spice  differential CML to CMOS strobe buffer
* ============================================================================
.subckt lesca_cml2cmos INP INN OUTP OUTN VDD VSS

* ---------------------------------------------------------------- input coupling
* 384 fF against about 40 fF at each input gate passes 0.9 of the CML swing
XCP      INP    gp     cap_cmim w=16u l=16u
XCN      INN    gn     cap_cmim w=16u l=16u
* about 4.2 kohm, each gate settles at its own switching point with a 1.8 ns time constant
XRP      xn     gp     VSS      rppd w=0.5u l=8u
XRN      xp     gn     VSS      rppd w=0.5u l=8u

* ---------------------------------------------------------------- first stage
* Each device is one instance with its fingers as m. The kit draws length and
* width mismatch once an instance, so separate finger instances would average
* it away with no change in silicon. m keeps the junction areas that the kit
* gives separate fingers, where ng would merge their diffusions.
* NMOS 4 x 2/0.26 um, long for threshold matching, lower VT keeps the drive
XNAP     xn     gp     VSS   VSS  sg13_lv_nmos w=2u       l=0.26u  m=4
* PMOS 16 x 1.25/0.13 um, switching point near 0.6 V
XPAP     xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u  m=16
* complement side
XNAN     xp     gn     VSS   VSS  sg13_lv_nmos w=2u       l=0.26u  m=4
XPAN     xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u  m=16

* ---------------------------------------------------------------- output stage
* NMOS 4 x 5/0.13 um, fanout near 2.5 from the first stage
XNBP     OUTP   xn     VSS   VSS  sg13_lv_nmos w=5u       l=0.13u  m=4
* PMOS 16 x 3.125/0.13 um, drives 150 fF of strobe load
XPBP     OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u  m=16
* complement side
XNBN     OUTN   xp     VSS   VSS  sg13_lv_nmos w=5u       l=0.13u  m=4
XPBN     OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u  m=16

* ---------------------------------------------------------------- output cross-coupling
* A quarter of the output stage. Half slowed both edges with no gain in
* matching, and without it the delay spread was 1.7 times larger.
* OUTN drives OUTP, NMOS 2 x 2.5/0.13 um, PMOS 8 x 1.5625/0.13 um
XNXP     OUTP   OUTN   VSS   VSS  sg13_lv_nmos w=2.5u     l=0.13u  m=2
XPXP     OUTP   OUTN   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u  m=8
* OUTP drives OUTN
XNXN     OUTN   OUTP   VSS   VSS  sg13_lv_nmos w=2.5u     l=0.13u  m=2
XPXN     OUTN   OUTP   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u  m=8

* ---------------------------------------------------------------- wire loads
Cwire_gp   gp     VSS  1f   $ estimated wire load
Cwire_gn   gn     VSS  1f   $ estimated wire load
Cwire_xn   xn     VSS  3f   $ estimated wire load
Cwire_xp   xp     VSS  3f   $ estimated wire load
Cwire_outp OUTP   VSS  5f   $ estimated wire load
Cwire_outn OUTN   VSS  5f   $ estimated wire load

.ends lesca_cml2cmos
