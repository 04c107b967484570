* ============================================================================
* lesca_dco.spice  behavioural DCO, phase integrator on a fitted table
* ============================================================================
* The deck defines dco_f0..dco_f31 (Hz at fine code 0) and dco_k0..dco_k31 (Hz
* lost per fine unit), fitted to the dco bench at its corner.
.subckt lesca_dco OUTP OUTN B0 B1 B2 B3 B4
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26
+ F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51
+ F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63
+ IDCO EN VDD VSS fnom=3.2g amp=0.35 rtank=100

* ---------------------------------------------------------------- codes
Bband  band  VSS V = (v(B0,VSS) + 2*v(B1,VSS) + 4*v(B2,VSS) + 8*v(B3,VSS) + 16*v(B4,VSS)) / v(VDD,VSS)
Bfine  fine  VSS V = (v(F0,VSS) + v(F1,VSS) + v(F2,VSS) + v(F3,VSS) + v(F4,VSS) + v(F5,VSS) + v(F6,VSS) + v(F7,VSS) + v(F8,VSS) + v(F9,VSS) + v(F10,VSS) + v(F11,VSS) +
+ v(F12,VSS) + v(F13,VSS) + v(F14,VSS) + v(F15,VSS) + v(F16,VSS) + v(F17,VSS) + v(F18,VSS) + v(F19,VSS) + v(F20,VSS) + v(F21,VSS) + v(F22,VSS) +
+ v(F23,VSS) + v(F24,VSS) + v(F25,VSS) + v(F26,VSS) + v(F27,VSS) + v(F28,VSS) + v(F29,VSS) + v(F30,VSS) + v(F31,VSS) + v(F32,VSS) + v(F33,VSS) +
+ v(F34,VSS) + v(F35,VSS) + v(F36,VSS) + v(F37,VSS) + v(F38,VSS) + v(F39,VSS) + v(F40,VSS) + v(F41,VSS) + v(F42,VSS) + v(F43,VSS) + v(F44,VSS) +
+ v(F45,VSS) + v(F46,VSS) + v(F47,VSS) + v(F48,VSS) + v(F49,VSS) + v(F50,VSS) + v(F51,VSS) + v(F52,VSS) + v(F53,VSS) + v(F54,VSS) + v(F55,VSS) +
+ v(F56,VSS) + v(F57,VSS) + v(F58,VSS) + v(F59,VSS) + v(F60,VSS) + v(F61,VSS) + v(F62,VSS) + v(F63,VSS)) / v(VDD,VSS)
Bon    on    VSS V = min(max(v(EN,VSS) / v(VDD,VSS), 0), 1)

* ---------------------------------------------------------------- frequency
Bfreq  freq  VSS V = 1e-9 * (pwl(v(band), 0,{dco_f0}, 1,{dco_f1}, 2,{dco_f2}, 3,{dco_f3}, 4,{dco_f4}, 5,{dco_f5}, 6,{dco_f6}, 7,{dco_f7}, 8,{dco_f8},
+ 9,{dco_f9}, 10,{dco_f10}, 11,{dco_f11}, 12,{dco_f12}, 13,{dco_f13}, 14,{dco_f14}, 15,{dco_f15},
+ 16,{dco_f16}, 17,{dco_f17}, 18,{dco_f18}, 19,{dco_f19}, 20,{dco_f20}, 21,{dco_f21}, 22,{dco_f22},
+ 23,{dco_f23}, 24,{dco_f24}, 25,{dco_f25}, 26,{dco_f26}, 27,{dco_f27}, 28,{dco_f28}, 29,{dco_f29},
+ 30,{dco_f30}, 31,{dco_f31})
+ - pwl(v(band), 0,{dco_k0}, 1,{dco_k1}, 2,{dco_k2}, 3,{dco_k3}, 4,{dco_k4}, 5,{dco_k5}, 6,{dco_k6}, 7,{dco_k7}, 8,{dco_k8},
+ 9,{dco_k9}, 10,{dco_k10}, 11,{dco_k11}, 12,{dco_k12}, 13,{dco_k13}, 14,{dco_k14}, 15,{dco_k15},
+ 16,{dco_k16}, 17,{dco_k17}, 18,{dco_k18}, 19,{dco_k19}, 20,{dco_k20}, 21,{dco_k21}, 22,{dco_k22},
+ 23,{dco_k23}, 24,{dco_k24}, 25,{dco_k25}, 26,{dco_k26}, 27,{dco_k27}, 28,{dco_k28}, 29,{dco_k29},
+ 30,{dco_k30}, 31,{dco_k31}) * v(fine))

* ---------------------------------------------------------------- phase
* The phase node holds the deviation from fnom in cycles (1 V a cycle), so it
* stays small over a long run. Its source is off at the operating point, where
* the node has no other path.
Bdev   VSS   phase I = (time > 0 ? 1 : 0) * (v(freq,VSS) - 1e-9 * fnom)
Cphase phase VSS   1n
Rphase phase VSS   1t

* ---------------------------------------------------------------- outputs
Bosc   osc   VSS V = v(on) * amp * sin(2 * pi * (fnom * time + v(phase,VSS)))
Bp     srcp  VSS V = v(VDD,VSS) + v(osc)
Bn     srcn  VSS V = v(VDD,VSS) - v(osc)
Rp     srcp  OUTP  {rtank}
Rn     srcn  OUTN  {rtank}

* ---------------------------------------------------------------- bias load
Ridco  VDD   IDCO  4k

.ends lesca_dco
