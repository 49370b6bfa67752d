* Behavioural injector for bring-up
* A fixed delay and pulse width; the trim and the samplers are not modelled.
* The settling run uses it as the injector's load on the bias and the reference.

.subckt injector ref inj_en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 i_bias n_starve x0 x1 pulse late0 late1 pd vdd vss
rbias vdd i_bias 20k
asense [ref inj_en] [ref_d enable_d] sense
.model sense adc_bridge(in_low = {0.42 * vdd} in_high = {0.58 * vdd})
alate ref_d late_d delay
.model delay d_buffer(rise_delay = 600p fall_delay = 600p)
acut late_d cut_d cut
.model cut d_inverter(rise_delay = 100p fall_delay = 100p)
apulse [late_d cut_d enable_d] pulse_d gate
.model gate d_and(rise_delay = 10p fall_delay = 10p)
adrive [pulse_d] [pulse] drive
.model drive dac_bridge(out_low = 0 out_high = {vdd} t_rise = 30p t_fall = 30p)
rlate0 late0 vss 100k
rlate1 late1 vss 100k
* pd is not modelled
rpd pd vss 1meg
.ends injector
