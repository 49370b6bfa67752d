* Behavioural phase-frequency detector for bring-up

.subckt pfd ref fb loop_en up upb dn dnb vdd vss
asense [ref fb loop_en] [ref_d fb_d enable_d] sense
.model sense adc_bridge(in_low = {0.42 * vdd} in_high = {0.58 * vdd})
ahigh high_d one
.model one d_pullup
alow low_d zero
.model zero d_pulldown
aup high_d ref_d low_d clear_d up_d upb_d flop
adn high_d fb_d low_d clear_d dn_d dnb_d flop
.model flop d_dff(clk_delay = 30p set_delay = 30p reset_delay = 30p)
aboth [up_d dn_d] both_d both
.model both d_and(rise_delay = 200p fall_delay = 30p)
anot enable_d disable_d inverse
.model inverse d_inverter(rise_delay = 10p fall_delay = 10p)
aclear [both_d disable_d] clear_d either
.model either d_or(rise_delay = 10p fall_delay = 10p)
adrive [up_d upb_d dn_d dnb_d] [up upb dn dnb] drive
.model drive dac_bridge(out_low = 0 out_high = {vdd} t_rise = 30p t_fall = 30p)
.ends pfd
