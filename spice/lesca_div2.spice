* ============================================================================
* lesca_div2.spice  CML master-slave divide-by-2
* ============================================================================
.subckt lesca_div2 CKP CKN IP IN QP QN IDIV VDD VSS

* ---------------------------------------------------------------- bias
* 100 uA in, gm/ID 7.1 at L 0.5 um (6.2 uA/um), tables/pmos_gmid.csv
XMPD   IDIV   IDIV   VDD    VDD  sg13_lv_pmos w=16u  l=0.5u
XMPM   ckcm   IDIV   VDD    VDD  sg13_lv_pmos w=16u  l=0.5u
* 100 uA across about 3.5 kohm lifts the clock bias 0.33 V above the tail gate
XRCM   ckcm   nbias  VSS         rppd         w=0.5u l=6.5u
* gm/ID 9 at L 0.5 um (12.5 uA/um), tables/nmos_gmid.csv
XMND   nbias  nbias  VSS    VSS  sg13_lv_nmos w=8u   l=0.5u

* ---------------------------------------------------------------- clock coupling
* The DCO swings about VDD, which would leave no headroom under the latch
* pairs. The clock is AC-coupled and re-biased to ckcm (about 0.78 V).
* 96 fF against about 25 fF at the clock gates passes 0.8 of the swing
XCCP   CKP    clkp   cap_cmim w=8u l=8u
XCCN   CKN    clkn   cap_cmim w=8u l=8u
* about 10 kohm, high-pass corner near 160 MHz
XRBP   clkp   ckcm   VSS      rppd w=0.5u l=20u
XRBN   clkn   ckcm   VSS      rppd w=0.5u l=20u

* ---------------------------------------------------------------- master latch
* about 500 ohm, 0.5 V single-ended swing at 1.3 mA and 1.6 GHz
XRMP   VDD    IP     VSS      rppd w=2u l=3.6u
XRMN   VDD    IN     VSS      rppd w=2u l=3.6u
* gm/ID 8 at L 0.13 um (40 uA/um), tables/nmos_gmid.csv
XM1    IN     QN     mt     VSS  sg13_lv_nmos w=16u  l=0.13u
XM2    IP     QP     mt     VSS  sg13_lv_nmos w=16u  l=0.13u
* gm/ID 9.3 at 27 uA/um gives a hold-loop gain near 3
XM3    IN     IP     mh     VSS  sg13_lv_nmos w=24u  l=0.13u
XM4    IP     IN     mh     VSS  sg13_lv_nmos w=24u  l=0.13u
XM5    mt     clkp   mtail  VSS  sg13_lv_nmos w=16u  l=0.13u
XM6    mh     clkn   mtail  VSS  sg13_lv_nmos w=16u  l=0.13u
* 10 x XMND
XM7    mtail  nbias  VSS    VSS  sg13_lv_nmos w=80u  l=0.5u

* ---------------------------------------------------------------- slave latch
XRSP   VDD    QP     VSS      rppd w=2u l=3.6u
XRSN   VDD    QN     VSS      rppd w=2u l=3.6u
XS1    QN     IP     st     VSS  sg13_lv_nmos w=16u  l=0.13u
XS2    QP     IN     st     VSS  sg13_lv_nmos w=16u  l=0.13u
XS3    QN     QP     sh     VSS  sg13_lv_nmos w=24u  l=0.13u
XS4    QP     QN     sh     VSS  sg13_lv_nmos w=24u  l=0.13u
XS5    st     clkn   stail  VSS  sg13_lv_nmos w=16u  l=0.13u
XS6    sh     clkp   stail  VSS  sg13_lv_nmos w=16u  l=0.13u
XS7    stail  nbias  VSS    VSS  sg13_lv_nmos w=80u  l=0.5u

* ---------------------------------------------------------------- wire loads
Cwire_ip    IP     VSS  3f   $ estimated wire load
Cwire_in    IN     VSS  3f   $ estimated wire load
Cwire_qp    QP     VSS  3f   $ estimated wire load
Cwire_qn    QN     VSS  3f   $ estimated wire load
Cwire_clkp  clkp   VSS  2f   $ estimated wire load
Cwire_clkn  clkn   VSS  2f   $ estimated wire load
Cwire_mtail mtail  VSS  2f   $ estimated wire load
Cwire_stail stail  VSS  2f   $ estimated wire load
Cwire_ckcm  ckcm   VSS  3f   $ estimated wire load

.ends lesca_div2
