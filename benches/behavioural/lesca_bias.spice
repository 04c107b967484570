* ============================================================================
* lesca_bias.spice  behavioural bias, two enabled current sinks
* ============================================================================
.subckt lesca_bias VDD VSS EN IDCO IDIV iout=100u

Bdco   IDCO VSS I = iout * min(max(v(EN,VSS) / v(VDD,VSS), 0), 1) * min(max(v(IDCO,VSS) / 0.1, 0), 1)
Bdiv   IDIV VSS I = iout * min(max(v(EN,VSS) / v(VDD,VSS), 0), 1) * min(max(v(IDIV,VSS) / 0.1, 0), 1)

.ends lesca_bias
