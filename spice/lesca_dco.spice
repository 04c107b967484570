* ============================================================================
* lesca_dco.spice  LC DCO, coil, core, tail and 64 fine units
* ============================================================================
.subckt lesca_dco OUTP OUTN B0 B1 B2 B3 B4
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47
+ F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63
+ IDCO EN VDD VSS

* ---------------------------------------------------------------- tank
XCOIL  OUTP  OUTN  VDD   lesca_coil
XCORE  OUTP  OUTN  TAIL  B0    B1    B2    B3    B4    VDD   VSS   lesca_dco_core
XTAIL  TAIL  IDCO  EN    VDD   VSS   lesca_dco_tail

* ---------------------------------------------------------------- fine bank low level
* 6 kohm over 2 kohm holds VL at VDD/4 for every unit. A unit that turns on draws
* its channel charge from VL, so the 1 pF keeps a one-unit step within 3 mV and the
* divider recovers it in 1.5 ns, well inside a reference cycle.
XRVH   VDD   VL    VSS   rppd     w=0.5u l=11.5u
XRVL   VL    VSS   VSS   rppd     w=0.5u l=3.85u
XCVL   VL    VSS   cap_cmim w=25.8u l=25.8u

* ---------------------------------------------------------------- fine bank
XF0    OUTP  OUTN  F0   VL   VDD   VSS   lesca_varactor
XF1    OUTP  OUTN  F1   VL   VDD   VSS   lesca_varactor
XF2    OUTP  OUTN  F2   VL   VDD   VSS   lesca_varactor
XF3    OUTP  OUTN  F3   VL   VDD   VSS   lesca_varactor
XF4    OUTP  OUTN  F4   VL   VDD   VSS   lesca_varactor
XF5    OUTP  OUTN  F5   VL   VDD   VSS   lesca_varactor
XF6    OUTP  OUTN  F6   VL   VDD   VSS   lesca_varactor
XF7    OUTP  OUTN  F7   VL   VDD   VSS   lesca_varactor
XF8    OUTP  OUTN  F8   VL   VDD   VSS   lesca_varactor
XF9    OUTP  OUTN  F9   VL   VDD   VSS   lesca_varactor
XF10   OUTP  OUTN  F10  VL   VDD   VSS   lesca_varactor
XF11   OUTP  OUTN  F11  VL   VDD   VSS   lesca_varactor
XF12   OUTP  OUTN  F12  VL   VDD   VSS   lesca_varactor
XF13   OUTP  OUTN  F13  VL   VDD   VSS   lesca_varactor
XF14   OUTP  OUTN  F14  VL   VDD   VSS   lesca_varactor
XF15   OUTP  OUTN  F15  VL   VDD   VSS   lesca_varactor
XF16   OUTP  OUTN  F16  VL   VDD   VSS   lesca_varactor
XF17   OUTP  OUTN  F17  VL   VDD   VSS   lesca_varactor
XF18   OUTP  OUTN  F18  VL   VDD   VSS   lesca_varactor
XF19   OUTP  OUTN  F19  VL   VDD   VSS   lesca_varactor
XF20   OUTP  OUTN  F20  VL   VDD   VSS   lesca_varactor
XF21   OUTP  OUTN  F21  VL   VDD   VSS   lesca_varactor
XF22   OUTP  OUTN  F22  VL   VDD   VSS   lesca_varactor
XF23   OUTP  OUTN  F23  VL   VDD   VSS   lesca_varactor
XF24   OUTP  OUTN  F24  VL   VDD   VSS   lesca_varactor
XF25   OUTP  OUTN  F25  VL   VDD   VSS   lesca_varactor
XF26   OUTP  OUTN  F26  VL   VDD   VSS   lesca_varactor
XF27   OUTP  OUTN  F27  VL   VDD   VSS   lesca_varactor
XF28   OUTP  OUTN  F28  VL   VDD   VSS   lesca_varactor
XF29   OUTP  OUTN  F29  VL   VDD   VSS   lesca_varactor
XF30   OUTP  OUTN  F30  VL   VDD   VSS   lesca_varactor
XF31   OUTP  OUTN  F31  VL   VDD   VSS   lesca_varactor
XF32   OUTP  OUTN  F32  VL   VDD   VSS   lesca_varactor
XF33   OUTP  OUTN  F33  VL   VDD   VSS   lesca_varactor
XF34   OUTP  OUTN  F34  VL   VDD   VSS   lesca_varactor
XF35   OUTP  OUTN  F35  VL   VDD   VSS   lesca_varactor
XF36   OUTP  OUTN  F36  VL   VDD   VSS   lesca_varactor
XF37   OUTP  OUTN  F37  VL   VDD   VSS   lesca_varactor
XF38   OUTP  OUTN  F38  VL   VDD   VSS   lesca_varactor
XF39   OUTP  OUTN  F39  VL   VDD   VSS   lesca_varactor
XF40   OUTP  OUTN  F40  VL   VDD   VSS   lesca_varactor
XF41   OUTP  OUTN  F41  VL   VDD   VSS   lesca_varactor
XF42   OUTP  OUTN  F42  VL   VDD   VSS   lesca_varactor
XF43   OUTP  OUTN  F43  VL   VDD   VSS   lesca_varactor
XF44   OUTP  OUTN  F44  VL   VDD   VSS   lesca_varactor
XF45   OUTP  OUTN  F45  VL   VDD   VSS   lesca_varactor
XF46   OUTP  OUTN  F46  VL   VDD   VSS   lesca_varactor
XF47   OUTP  OUTN  F47  VL   VDD   VSS   lesca_varactor
XF48   OUTP  OUTN  F48  VL   VDD   VSS   lesca_varactor
XF49   OUTP  OUTN  F49  VL   VDD   VSS   lesca_varactor
XF50   OUTP  OUTN  F50  VL   VDD   VSS   lesca_varactor
XF51   OUTP  OUTN  F51  VL   VDD   VSS   lesca_varactor
XF52   OUTP  OUTN  F52  VL   VDD   VSS   lesca_varactor
XF53   OUTP  OUTN  F53  VL   VDD   VSS   lesca_varactor
XF54   OUTP  OUTN  F54  VL   VDD   VSS   lesca_varactor
XF55   OUTP  OUTN  F55  VL   VDD   VSS   lesca_varactor
XF56   OUTP  OUTN  F56  VL   VDD   VSS   lesca_varactor
XF57   OUTP  OUTN  F57  VL   VDD   VSS   lesca_varactor
XF58   OUTP  OUTN  F58  VL   VDD   VSS   lesca_varactor
XF59   OUTP  OUTN  F59  VL   VDD   VSS   lesca_varactor
XF60   OUTP  OUTN  F60  VL   VDD   VSS   lesca_varactor
XF61   OUTP  OUTN  F61  VL   VDD   VSS   lesca_varactor
XF62   OUTP  OUTN  F62  VL   VDD   VSS   lesca_varactor
XF63   OUTP  OUTN  F63  VL   VDD   VSS   lesca_varactor

Cwire_outp  OUTP  VSS  10f  $ estimated wire load
Cwire_outn  OUTN  VSS  10f  $ estimated wire load
Cwire_vl    VL    VSS  20f  $ estimated wire load
.ends lesca_dco
