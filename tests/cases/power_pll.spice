* small parent in the form of lesca_pll
.subckt lesca_pll REFIN OUT
+ VDD VSS
Xbias    VDD VSS on idco idiv  lesca_bias
Xdco     dcop dcon idco VDD VSS lesca_dco
Xdiv2    dcop dcon ip in qp qn idiv VDD VSS lesca_div2
Xbuf0    ip in OUT VDD VSS lesca_cml2cmos
Xdiv16   OUT on fb fbb VDD VSS lesca_div16
Xrefbuf  REFIN clk VDD VSS lesca_refbuf
Xbbpd    clk fb fbb q qb VDD VSS lesca_bbpd
XCload   OUT VSS cap_cmim w=8u l=8u
Cwire_fb fb  VSS 5f
.ends lesca_pll
