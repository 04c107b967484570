* ============================================================================
* lesca_cml2cmos.spice  behavioural CML to CMOS buffer
* ============================================================================
.subckt lesca_cml2cmos INP INN OUTP OUTN VDD VSS tdelay=40p tedge=30p

Acmp   [%vd(INP INN)]  [dcmp]  c2c_cmp
Abuf   dcmp dbuf  c2c_buf
Adac   [dbuf]  [x]  c2c_dac
.model c2c_cmp adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model c2c_buf d_buffer rise_delay={tdelay} fall_delay={tdelay}
.model c2c_dac dac_bridge out_low=0 out_high=1 t_rise={tedge} t_fall={tedge}
Boutp  OUTP VSS V = v(VDD,VSS) * v(x)
Boutn  OUTN VSS V = v(VDD,VSS) * (1 - v(x))

.ends lesca_cml2cmos
