* ============================================================================
* lesca_varactor.spice  fine tuning unit, two MOS varactors
* ============================================================================
.subckt lesca_varactor OUTP OUTN D VL VDD VSS

* ---------------------------------------------------------------- driver
* D high pulls CTL down to VL, so the channel inverts and the unit takes its
* larger capacitance. VL sits near VDD/4 rather than VSS because the gates ride
* on the tank and would see 1.85 V against a grounded channel at band 0, fast.
XMP   CTL   D     VDD   VDD   sg13_lv_pmos w=0.3u  l=0.13u
XMN   CTL   D     VL    VSS   sg13_lv_nmos w=0.15u l=0.13u

* ---------------------------------------------------------------- varactors
* rfmode=1 devices stand in for the kit varactor, which stops transients above 50 C.
* 0.6/0.16 um gives about 0.64 MHz a unit near 3.2 GHz at typical with CTL at VL.
XVP   CTL   OUTP  CTL   VSS   sg13_lv_nmos w=0.6u  l=0.16u ng=1 rfmode=1
XVN   CTL   OUTN  CTL   VSS   sg13_lv_nmos w=0.6u  l=0.16u ng=1 rfmode=1

Cwire_ctl   CTL   VSS  0.3f  $ estimated wire load
.ends lesca_varactor
