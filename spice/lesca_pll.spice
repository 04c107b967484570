* ============================================================================
* lesca_pll.spice  whole analog loop of LESCA
* ============================================================================
.subckt lesca_pll REFIN STB0 STB90 STB180 STB270 CLK_REF PD_EARLY
+ S0 S1 S2 S3 S4 S5 S6 S7 B0 B1 B2 B3 B4
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47
+ F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63
+ BIAS_EN DCO_EN DIV_RST_N VDD VSS

* ---------------------------------------------------------------- bias
Xbias    VDD VSS BIAS_EN idco idiv                lesca_bias

* ---------------------------------------------------------------- oscillator
Xdco     dcop dcon B0 B1 B2 B3 B4
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47
+ F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63
+ idco DCO_EN VDD VSS lesca_dco

* ---------------------------------------------------------------- divide-by-2 and strobe buffers
Xdiv2    dcop dcon ip in qp qn idiv VDD VSS       lesca_div2
Xbufi    ip in STB0  STB180 VDD VSS               lesca_cml2cmos
Xbufq    qp qn STB90 STB270 VDD VSS               lesca_cml2cmos

* ---------------------------------------------------------------- strobe loads
* 100 fF stands for the PHY clock input on every phase. The three phases that
* do not clock the divider carry a dummy equal to its clock input, eight TSPC
* clock gates at about 4 fF each and its 10 fF clock wire.
XCstb0   STB0   VSS cap_cmim w=8.16u l=8.16u
XCstb90  STB90  VSS cap_cmim w=8.16u l=8.16u
XCstb180 STB180 VSS cap_cmim w=8.16u l=8.16u
XCstb270 STB270 VSS cap_cmim w=8.16u l=8.16u
XCdum90  STB90  VSS cap_cmim w=5.16u l=5.16u
XCdum180 STB180 VSS cap_cmim w=5.16u l=5.16u
XCdum270 STB270 VSS cap_cmim w=5.16u l=5.16u

* ---------------------------------------------------------------- feedback divider and detector
Xdiv16   STB0 DIV_RST_N fb fbb S0 S1 S2 S3 S4 S5 S6 S7 VDD VSS  lesca_div16
Xrefbuf  REFIN CLK_REF VDD VSS                    lesca_refbuf
Xbbpd    CLK_REF fb fbb PD_EARLY pdb VDD VSS      lesca_bbpd

* ---------------------------------------------------------------- estimated wire load
Cwire_dcop    dcop     VSS 8f
Cwire_dcon    dcon     VSS 8f
Cwire_ip      ip       VSS 4f
Cwire_in      in       VSS 4f
Cwire_qp      qp       VSS 4f
Cwire_qn      qn       VSS 4f
Cwire_stb0    STB0     VSS 10f
Cwire_stb90   STB90    VSS 10f
Cwire_stb180  STB180   VSS 10f
Cwire_stb270  STB270   VSS 10f
Cwire_fb      fb       VSS 5f
Cwire_fbb     fbb      VSS 5f
Cwire_clk_ref CLK_REF  VSS 10f
Cwire_idco    idco     VSS 5f
Cwire_idiv    idiv     VSS 5f

.ends lesca_pll
