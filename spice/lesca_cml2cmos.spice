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
* Every device is drawn as separate fingers, because the kit's length mismatch
* (2 nm) is drawn once for each instance whatever its width. A PMOS at L 0.13 um
* moves 2.1 % in current for 2 nm, an NMOS only 0.2 %.
* NMOS 8/0.26 um, long for threshold matching, lower VT keeps the drive
XNAP0    xn     gp     VSS   VSS  sg13_lv_nmos w=2u       l=0.26u
XNAP1    xn     gp     VSS   VSS  sg13_lv_nmos w=2u       l=0.26u
XNAP2    xn     gp     VSS   VSS  sg13_lv_nmos w=2u       l=0.26u
XNAP3    xn     gp     VSS   VSS  sg13_lv_nmos w=2u       l=0.26u
* PMOS 20/0.13 um in 16 fingers, switching point near 0.6 V
XPAP0    xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP1    xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP2    xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP3    xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP4    xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP5    xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP6    xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP7    xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP8    xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP9    xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP10   xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP11   xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP12   xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP13   xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP14   xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAP15   xn     gp     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
* complement side
XNAN0    xp     gn     VSS   VSS  sg13_lv_nmos w=2u       l=0.26u
XNAN1    xp     gn     VSS   VSS  sg13_lv_nmos w=2u       l=0.26u
XNAN2    xp     gn     VSS   VSS  sg13_lv_nmos w=2u       l=0.26u
XNAN3    xp     gn     VSS   VSS  sg13_lv_nmos w=2u       l=0.26u
XPAN0    xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN1    xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN2    xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN3    xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN4    xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN5    xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN6    xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN7    xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN8    xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN9    xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN10   xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN11   xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN12   xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN13   xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN14   xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u
XPAN15   xp     gn     VDD   VDD  sg13_lv_pmos w=1.25u    l=0.13u

* ---------------------------------------------------------------- output stage
* fanout near 2.5 from the first stage, drives 150 fF of strobe load
XNBP0    OUTP   xn     VSS   VSS  sg13_lv_nmos w=5u       l=0.13u
XNBP1    OUTP   xn     VSS   VSS  sg13_lv_nmos w=5u       l=0.13u
XNBP2    OUTP   xn     VSS   VSS  sg13_lv_nmos w=5u       l=0.13u
XNBP3    OUTP   xn     VSS   VSS  sg13_lv_nmos w=5u       l=0.13u
* PMOS 50/0.13 um in 16 fingers
XPBP0    OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP1    OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP2    OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP3    OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP4    OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP5    OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP6    OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP7    OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP8    OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP9    OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP10   OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP11   OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP12   OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP13   OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP14   OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBP15   OUTP   xn     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
* complement side
XNBN0    OUTN   xp     VSS   VSS  sg13_lv_nmos w=5u       l=0.13u
XNBN1    OUTN   xp     VSS   VSS  sg13_lv_nmos w=5u       l=0.13u
XNBN2    OUTN   xp     VSS   VSS  sg13_lv_nmos w=5u       l=0.13u
XNBN3    OUTN   xp     VSS   VSS  sg13_lv_nmos w=5u       l=0.13u
XPBN0    OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN1    OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN2    OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN3    OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN4    OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN5    OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN6    OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN7    OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN8    OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN9    OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN10   OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN11   OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN12   OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN13   OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN14   OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u
XPBN15   OUTN   xp     VDD   VDD  sg13_lv_pmos w=3.125u   l=0.13u

* ---------------------------------------------------------------- output cross-coupling
* A quarter of the output stage. Half slowed both edges with no gain in
* matching, and without it the delay spread was 1.7 times larger.
* OUTN drives OUTP
XNXP0    OUTP   OUTN   VSS   VSS  sg13_lv_nmos w=2.5u     l=0.13u
XNXP1    OUTP   OUTN   VSS   VSS  sg13_lv_nmos w=2.5u     l=0.13u
XPXP0    OUTP   OUTN   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
XPXP1    OUTP   OUTN   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
XPXP2    OUTP   OUTN   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
XPXP3    OUTP   OUTN   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
XPXP4    OUTP   OUTN   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
XPXP5    OUTP   OUTN   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
XPXP6    OUTP   OUTN   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
XPXP7    OUTP   OUTN   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
* OUTP drives OUTN
XNXN0    OUTN   OUTP   VSS   VSS  sg13_lv_nmos w=2.5u     l=0.13u
XNXN1    OUTN   OUTP   VSS   VSS  sg13_lv_nmos w=2.5u     l=0.13u
XPXN0    OUTN   OUTP   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
XPXN1    OUTN   OUTP   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
XPXN2    OUTN   OUTP   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
XPXN3    OUTN   OUTP   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
XPXN4    OUTN   OUTP   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
XPXN5    OUTN   OUTP   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
XPXN6    OUTN   OUTP   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u
XPXN7    OUTN   OUTP   VDD   VDD  sg13_lv_pmos w=1.5625u  l=0.13u

* ---------------------------------------------------------------- wire loads
Cwire_gp   gp     VSS  1f   $ estimated wire load
Cwire_gn   gn     VSS  1f   $ estimated wire load
Cwire_xn   xn     VSS  3f   $ estimated wire load
Cwire_xp   xp     VSS  3f   $ estimated wire load
Cwire_outp OUTP   VSS  5f   $ estimated wire load
Cwire_outn OUTN   VSS  5f   $ estimated wire load

.ends lesca_cml2cmos
