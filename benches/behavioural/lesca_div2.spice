* ============================================================================
* lesca_div2.spice  behavioural divide-by-2 with I and Q outputs
* ============================================================================
.subckt lesca_div2 CKP CKN IP IN QP QN IDIV VDD VSS swing=0.4 tclk=20p tedge=30p

* ---------------------------------------------------------------- clock
Ack    [%vd(CKP CKN)]  [clk]  div2_cmp
Ainv   clk  clkb  div2_inv
.model div2_cmp adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model div2_inv d_inverter rise_delay=1p fall_delay=1p

* ---------------------------------------------------------------- latches
* I toggles on the rising clock and Q follows it on the falling clock.
Affi   qqb clk  NULL NULL qi qib div2_ff
Affq   qi  clkb NULL NULL qq qqb div2_ff
.model div2_ff d_dff clk_delay={tclk} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

* ---------------------------------------------------------------- CML levels
Adac   [qi qib qq qqb]  [xip xin xqp xqn]  div2_dac
.model div2_dac dac_bridge out_low=0 out_high=1 t_rise={tedge} t_fall={tedge}
Bip    IP  VSS V = v(VDD,VSS) - swing * (1 - v(xip))
Bin    IN  VSS V = v(VDD,VSS) - swing * (1 - v(xin))
Bqp    QP  VSS V = v(VDD,VSS) - swing * (1 - v(xqp))
Bqn    QN  VSS V = v(VDD,VSS) - swing * (1 - v(xqn))

* ---------------------------------------------------------------- bias load
Ridiv  VDD IDIV 4k

.ends lesca_div2
