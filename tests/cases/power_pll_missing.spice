* parent without a detector
.subckt lesca_pll REFIN OUT VDD VSS
Xbias    VDD VSS on idco idiv  lesca_bias
Xdco     dcop dcon idco VDD VSS lesca_dco
Xdiv2    dcop dcon ip in qp qn idiv VDD VSS lesca_div2
Xbuf0    ip in OUT VDD VSS lesca_cml2cmos
Xdiv16   OUT on fb fbb VDD VSS lesca_div16
Xrefbuf  REFIN clk VDD VSS lesca_refbuf
.ends lesca_pll
