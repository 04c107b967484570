* ============================================================================
* lesca_refbuf.spice  behavioural reference buffer
* ============================================================================
.subckt lesca_refbuf IN OUT VDD VSS tdelay=60p tedge=30p

Bin    refin VSS V = v(IN,VSS) / v(VDD,VSS)
Acmp   [refin]  [dref]  ref_cmp
Abuf   dref dbuf  ref_buf
Adac   [dbuf]  [x]  ref_dac
.model ref_cmp adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model ref_buf d_buffer rise_delay={tdelay} fall_delay={tdelay}
.model ref_dac dac_bridge out_low=0 out_high=1 t_rise={tedge} t_fall={tedge}
Bout   OUT  VSS V = v(VDD,VSS) * v(x)
Cin    IN   VSS 10f

.ends lesca_refbuf
