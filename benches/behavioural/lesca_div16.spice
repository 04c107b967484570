* ============================================================================
* lesca_div16.spice  behavioural Johnson divide-by-16
* ============================================================================
.subckt lesca_div16 CK RSTN OUT OUTB S0 S1 S2 S3 S4 S5 S6 S7 VDD VSS tclk=45p tout=30p tedge=30p

* ---------------------------------------------------------------- inputs
Bck    ckin   VSS V = v(CK,VSS) / v(VDD,VSS)
Brst   rstin  VSS V = v(RSTN,VSS) / v(VDD,VSS)
Ain    [ckin rstin]  [clk rstd]  div16_cmp
Ainv   rstd  rst  div16_inv
.model div16_cmp adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model div16_inv d_inverter rise_delay=1p fall_delay=1p

* ---------------------------------------------------------------- ring
Aff0   q7b clk NULL rst q0 q0b div16_ff
Aff1   q0 clk NULL rst q1 q1b div16_ff
Aff2   q1 clk NULL rst q2 q2b div16_ff
Aff3   q2 clk NULL rst q3 q3b div16_ff
Aff4   q3 clk NULL rst q4 q4b div16_ff
Aff5   q4 clk NULL rst q5 q5b div16_ff
Aff6   q5 clk NULL rst q6 q6b div16_ff
Aff7   q6 clk NULL rst q7 q7b div16_ff
.model div16_ff d_dff clk_delay={tclk} set_delay=1p reset_delay=10p rise_delay=1p fall_delay=1p ic=0

* ---------------------------------------------------------------- state
Adac   [q0 q1 q2 q3 q4 q5 q6 q7]  [x0 x1 x2 x3 x4 x5 x6 x7]  div16_dac
.model div16_dac dac_bridge out_low=0 out_high=1 t_rise={tedge} t_fall={tedge}
Bs0    S0  VSS V = v(VDD,VSS) * v(x0)
Bs1    S1  VSS V = v(VDD,VSS) * v(x1)
Bs2    S2  VSS V = v(VDD,VSS) * v(x2)
Bs3    S3  VSS V = v(VDD,VSS) * v(x3)
Bs4    S4  VSS V = v(VDD,VSS) * v(x4)
Bs5    S5  VSS V = v(VDD,VSS) * v(x5)
Bs6    S6  VSS V = v(VDD,VSS) * v(x6)
Bs7    S7  VSS V = v(VDD,VSS) * v(x7)

* ---------------------------------------------------------------- feedback clock
Aout   q7  fb  div16_buf
Aoutb  q7b fbb div16_buf
.model div16_buf d_buffer rise_delay={tout} fall_delay={tout}
Adacf  [fb fbb]  [xf xfb]  div16_dac
Bout   OUT   VSS V = v(VDD,VSS) * v(xf)
Boutb  OUTB  VSS V = v(VDD,VSS) * v(xfb)

.ends lesca_div16
