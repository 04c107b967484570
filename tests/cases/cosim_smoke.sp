LESCA d_cosim smoke test of the logic wrapper
* Warm start at band 10 and fine 40 with the divider state held at the rise
* state. pd_early is held high until 300 ns, so gear 1 must raise the fine
* code, and low after it, so the code must fall. Every gear-1 window is then
* one-sided, so after its last window acquisition returns to gear 0, and the
* second gear 1 hands over after its own last window. Run from the repository
* root after make cosim.

* ---------------------------------------------------------------- stimulus
* 100 MHz reference, rising edges at 5 ns + k * 10 ns
vclk clk 0 PULSE(0 1.2 5n 50p 50p 4.95n 10n)
* reset released between a falling and a rising edge
vrst rst 0 PWL(0 0 52n 0 52.05n 1.2)
vpd  pd  0 PWL(0 1.2 300n 1.2 300.05n 0)
vhi  hi  0 1.2
vlo  lo  0 0

* ---------------------------------------------------------------- bridges
* XSPICE bridges default to 1 ns of delay, so every delay is set here
abridge [clk rst pd hi lo] [dclk drst dpd dhi dlo] adc
.model adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model dac dac_bridge out_low=0 out_high=1.2 t_rise=10p t_fall=10p

* ---------------------------------------------------------------- logic
* Inputs are listed from din[32] down to din[0], outputs from dout[79] down to
* dout[0]. delay stands for the clock-to-output time of the logic.
alogic [
+ dhi dlo dhi dlo dhi dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dhi dlo dhi
+ dlo dhi dhi dhi dhi dhi dhi dhi dhi dpd drst dclk
+ ] [
+ spare1 spare0 pd_sampled gear1 gear0 cal_fail lol locked div_rst_n dco_en bias_en
+ band4 band3 band2 band1 band0 fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56
+ fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44
+ fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20
+ fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ] logic
.model logic d_cosim simulation="build/cosim/lesca_loop_cosim.so" delay=300p

* ---------------------------------------------------------------- outputs
adac [
+ pd_sampled gear1 gear0 cal_fail lol locked div_rst_n dco_en bias_en band4 band3 band2
+ band1 band0 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23
+ fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35
+ fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59
+ fine60 fine61 fine62 fine63
+ ] [
+ v_pd_sampled v_gear1 v_gear0 v_cal_fail v_lol v_locked v_div_rst_n v_dco_en v_bias_en
+ v_band4 v_band3 v_band2 v_band1 v_band0 v_fine0 v_fine1 v_fine2 v_fine3 v_fine4 v_fine5
+ v_fine6 v_fine7 v_fine8 v_fine9 v_fine10 v_fine11 v_fine12 v_fine13 v_fine14 v_fine15
+ v_fine16 v_fine17 v_fine18 v_fine19 v_fine20 v_fine21 v_fine22 v_fine23 v_fine24 v_fine25
+ v_fine26 v_fine27 v_fine28 v_fine29 v_fine30 v_fine31 v_fine32 v_fine33 v_fine34 v_fine35
+ v_fine36 v_fine37 v_fine38 v_fine39 v_fine40 v_fine41 v_fine42 v_fine43 v_fine44 v_fine45
+ v_fine46 v_fine47 v_fine48 v_fine49 v_fine50 v_fine51 v_fine52 v_fine53 v_fine54 v_fine55
+ v_fine56 v_fine57 v_fine58 v_fine59 v_fine60 v_fine61 v_fine62 v_fine63
+ ] dac
* The fine count is 64 times the mean of the bank bits, taken by equal resistors
rsum0 v_fine0 fine_sum 1k
rsum1 v_fine1 fine_sum 1k
rsum2 v_fine2 fine_sum 1k
rsum3 v_fine3 fine_sum 1k
rsum4 v_fine4 fine_sum 1k
rsum5 v_fine5 fine_sum 1k
rsum6 v_fine6 fine_sum 1k
rsum7 v_fine7 fine_sum 1k
rsum8 v_fine8 fine_sum 1k
rsum9 v_fine9 fine_sum 1k
rsum10 v_fine10 fine_sum 1k
rsum11 v_fine11 fine_sum 1k
rsum12 v_fine12 fine_sum 1k
rsum13 v_fine13 fine_sum 1k
rsum14 v_fine14 fine_sum 1k
rsum15 v_fine15 fine_sum 1k
rsum16 v_fine16 fine_sum 1k
rsum17 v_fine17 fine_sum 1k
rsum18 v_fine18 fine_sum 1k
rsum19 v_fine19 fine_sum 1k
rsum20 v_fine20 fine_sum 1k
rsum21 v_fine21 fine_sum 1k
rsum22 v_fine22 fine_sum 1k
rsum23 v_fine23 fine_sum 1k
rsum24 v_fine24 fine_sum 1k
rsum25 v_fine25 fine_sum 1k
rsum26 v_fine26 fine_sum 1k
rsum27 v_fine27 fine_sum 1k
rsum28 v_fine28 fine_sum 1k
rsum29 v_fine29 fine_sum 1k
rsum30 v_fine30 fine_sum 1k
rsum31 v_fine31 fine_sum 1k
rsum32 v_fine32 fine_sum 1k
rsum33 v_fine33 fine_sum 1k
rsum34 v_fine34 fine_sum 1k
rsum35 v_fine35 fine_sum 1k
rsum36 v_fine36 fine_sum 1k
rsum37 v_fine37 fine_sum 1k
rsum38 v_fine38 fine_sum 1k
rsum39 v_fine39 fine_sum 1k
rsum40 v_fine40 fine_sum 1k
rsum41 v_fine41 fine_sum 1k
rsum42 v_fine42 fine_sum 1k
rsum43 v_fine43 fine_sum 1k
rsum44 v_fine44 fine_sum 1k
rsum45 v_fine45 fine_sum 1k
rsum46 v_fine46 fine_sum 1k
rsum47 v_fine47 fine_sum 1k
rsum48 v_fine48 fine_sum 1k
rsum49 v_fine49 fine_sum 1k
rsum50 v_fine50 fine_sum 1k
rsum51 v_fine51 fine_sum 1k
rsum52 v_fine52 fine_sum 1k
rsum53 v_fine53 fine_sum 1k
rsum54 v_fine54 fine_sum 1k
rsum55 v_fine55 fine_sum 1k
rsum56 v_fine56 fine_sum 1k
rsum57 v_fine57 fine_sum 1k
rsum58 v_fine58 fine_sum 1k
rsum59 v_fine59 fine_sum 1k
rsum60 v_fine60 fine_sum 1k
rsum61 v_fine61 fine_sum 1k
rsum62 v_fine62 fine_sum 1k
rsum63 v_fine63 fine_sum 1k

.control
set num_threads=1
tran 0.1n 5u
meas tran fine_reset  AVG v(fine_sum) FROM=6n TO=50n
meas tran fine_warm   AVG v(fine_sum) FROM=136n TO=160n
meas tran band_warm   FIND v(v_band1) AT=136n
meas tran band_before FIND v(v_band4) AT=134n
meas tran fine_early  AVG v(fine_sum) FROM=250n TO=300n
meas tran fine_late   AVG v(fine_sum) FROM=400n TO=430n
meas tran release     WHEN v(v_div_rst_n)=0.6 RISE=1
meas tran dco_on      WHEN v(v_dco_en)=0.6 RISE=1
meas tran gear1_at    WHEN v(v_gear0)=0.6 RISE=1
meas tran gear1_end   WHEN v(v_gear0)=0.6 FALL=1
meas tran gear2_at    WHEN v(v_gear1)=0.6 RISE=1
meas tran band4       FIND v(v_band4) AT=1u
meas tran band3       FIND v(v_band3) AT=1u
meas tran band2       FIND v(v_band2) AT=1u
meas tran band1       FIND v(v_band1) AT=1u
meas tran band0       FIND v(v_band0) AT=1u
meas tran bias_on     FIND v(v_bias_en) AT=1u
meas tran pd_high     FIND v(v_pd_sampled) AT=290n
meas tran pd_low      FIND v(v_pd_sampled) AT=1u
meas tran fail_flag   FIND v(v_cal_fail) AT=1u
.endc

.end
