* ============================================================================
* lesca_fitted_dco_divider.spice  fitted oscillator and dividers, bench only
* ============================================================================
* Bench-only stand-in for lesca_dco, lesca_div2, lesca_cml2cmos and lesca_div16
* in the settling run. It is not part of the IP and is never taped out.
* The code inputs are logic levels against ground, read as fractions of vlogic,
* and the bench delays them by the DCO to feedback delay of the fit. The phase
* nodes are held against ground, not VSS, because ground bounce on a phase node
* is a frequency error (1 mV on run is 3.2 MHz).
.subckt lesca_fitted_dco_divider
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47
+ F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63
+ B0 B1 B2 B3 B4 RSTN OUT OUTB S0 S1 S2 S3 S4 S5 S6 S7 VDD VSS
+ fwarm=3.2126g kfine=-0.632meg kband=-19.2meg band0=15 vlogic=1.2
+ fnom=3.2g start=0.5 lag7=0.2 lagstate=0.25 maskat=0.75 sharp7=60 sharpstate=60

* ---------------------------------------------------------------- codes
Bfine  fine  0   V = (
+ v(F0) + v(F1) + v(F2) + v(F3) + v(F4) + v(F5) + v(F6) + v(F7) +
+ v(F8) + v(F9) + v(F10) + v(F11) + v(F12) + v(F13) + v(F14) + v(F15) +
+ v(F16) + v(F17) + v(F18) + v(F19) + v(F20) + v(F21) + v(F22) + v(F23) +
+ v(F24) + v(F25) + v(F26) + v(F27) + v(F28) + v(F29) + v(F30) + v(F31) +
+ v(F32) + v(F33) + v(F34) + v(F35) + v(F36) + v(F37) + v(F38) + v(F39) +
+ v(F40) + v(F41) + v(F42) + v(F43) + v(F44) + v(F45) + v(F46) + v(F47) +
+ v(F48) + v(F49) + v(F50) + v(F51) + v(F52) + v(F53) + v(F54) + v(F55) +
+ v(F56) + v(F57) + v(F58) + v(F59) + v(F60) + v(F61) + v(F62) + v(F63)
+ ) / vlogic
Bband  band  0   V = (v(B0) + 2*v(B1) + 4*v(B2) + 8*v(B3) + 16*v(B4)) / vlogic
* run must reach exactly 1, because any shortfall scales the whole DCO frequency
* (1e-5 is 0.1 ps a reference cycle). Its kinks fall on the ends of the bridge
* edge, which are time steps, so the phase integral is exact through the release.
Brun   run   0   V = min(max(v(RSTN) / vlogic, 0), 1)

* ---------------------------------------------------------------- phase
* The node holds DCO cycles since the divider release minus fnom*time, so that
* the count stands still in reset and fnom*time is never integrated. The source
* is off at the operating point, where the node has no other path.
Bdev   0     dev I = (time > 0 ? 1 : 0) * 1e-9 * (v(run) * (fwarm + kfine*v(fine)
+ + kband*(v(band) - band0)) - fnom)
Cdev   dev   0   1n
Rdev   dev   0   1t

* Strobe periods since release, offset by the start phase. The first strobe
* edge counted after release is at x = 1.
Bx     x     0   V = 0.5 * (fnom*time + v(dev)) + start
* The mask is held at exactly zero in reset, so that nothing before the release
* depends on the start phase. Its tanh tail there (4e-8 at start 0.59) moved the
* analog time points at the reference edge that releases the divider, and with
* them the release, by one time step (14 ps at slow_cold) at some start phases.
Bmask  mask  0   V = v(run) * 0.5 * (1 + tanh(40 * (v(x) - maskat)))

* ---------------------------------------------------------------- Johnson state
* Sk is high for states k+1 to k+8 of 16, each edge lagging its strobe edge.
Bs0    S0    VSS V = vlogic * v(mask) * 0.5 * (1 + tanh(sharpstate * sin(pi/8 * (v(x) - 1 - lagstate))))
Bs1    S1    VSS V = vlogic * v(mask) * 0.5 * (1 + tanh(sharpstate * sin(pi/8 * (v(x) - 2 - lagstate))))
Bs2    S2    VSS V = vlogic * v(mask) * 0.5 * (1 + tanh(sharpstate * sin(pi/8 * (v(x) - 3 - lagstate))))
Bs3    S3    VSS V = vlogic * v(mask) * 0.5 * (1 + tanh(sharpstate * sin(pi/8 * (v(x) - 4 - lagstate))))
Bs4    S4    VSS V = vlogic * v(mask) * 0.5 * (1 + tanh(sharpstate * sin(pi/8 * (v(x) - 5 - lagstate))))
Bs5    S5    VSS V = vlogic * v(mask) * 0.5 * (1 + tanh(sharpstate * sin(pi/8 * (v(x) - 6 - lagstate))))
Bs6    S6    VSS V = vlogic * v(mask) * 0.5 * (1 + tanh(sharpstate * sin(pi/8 * (v(x) - 7 - lagstate))))
Bs7    S7    VSS V = vlogic * v(mask) * 0.5 * (1 + tanh(sharpstate * sin(pi/8 * (v(x) - 8 - lagstate))))
Bo7    o7    VSS V = vlogic * (1 - v(mask) * 0.5 * (1 + tanh(sharp7 * sin(pi/8 * (v(x) - 8 - lag7)))))

* ---------------------------------------------------------------- output stage
* The two output inverters of lesca_div16 stay on transistors, with its wire
* loads, so that the detector sees the real source impedance and kickback. An
* ideal source on D and DB moved the detector balance point by 3.8 ps.
XPOUT  OUT   o7    VDD   VDD  sg13_lv_pmos w=2u    l=0.13u
XNOUT  OUT   o7    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u
XPOUTB OUTB  S7    VDD   VDD  sg13_lv_pmos w=2u    l=0.13u
XNOUTB OUTB  S7    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u
Cwire_out   OUT   VSS  5f   $ estimated wire load
Cwire_outb  OUTB  VSS  5f   $ estimated wire load

.ends lesca_fitted_dco_divider
