* ============================================================================
* lesca_bbpd.spice  behavioural bang-bang phase detector
* ============================================================================
.subckt lesca_bbpd CK D DB Q QB VDD VSS tdecide=80p tedge=30p

Bck    ckin VSS V = v(CK,VSS) / v(VDD,VSS)
Bd     din  VSS V = 0.5 + 0.5 * v(D,DB) / v(VDD,VSS)
Ain    [ckin din]  [clk data]  bbpd_cmp
Aff    data clk NULL NULL dq dqb  bbpd_ff
Adac   [dq dqb]  [xq xqb]  bbpd_dac
.model bbpd_cmp adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model bbpd_ff d_dff clk_delay={tdecide} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model bbpd_dac dac_bridge out_low=0 out_high=1 t_rise={tedge} t_fall={tedge}
BQ     Q    VSS V = v(VDD,VSS) * v(xq)
BQB    QB   VSS V = v(VDD,VSS) * v(xqb)

.ends lesca_bbpd
