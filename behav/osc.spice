* Behavioural ring and divider for the settling run
* The loop bench fills the slots from the ring's and divider's own runs at the
* corner. The proportional input is folded into the control voltage by the
* ratio of the two measured gains. Injection is not modelled, and the ring
* taps and the output stay still, so the run steps at the reference rate.

.subckt maupil_osc v_int v_prop i_ring band3 band2 band1 band0 n3 n2 n1 n0 pulse x0 x1 n_starve clk_out fb pd vdd vss
bcontrol control vss v = v(v_int, vss) + @KRATIO@ * (v(v_prop, vss) - @VMID@)
aoscillator control ring_d tuning
.model tuning d_osc(cntl_array = [@CONTROL@] freq_array = [@FREQUENCY@]
+ duty_cycle = 0.5 init_phase = 0 rise_delay = 1e-12 fall_delay = 1e-12)
acount ring_d fb_d counter
.model counter d_fdiv(div_factor = @RATIO@ high_cycles = @HIGH_CYCLES@ i_count = 0
+ rise_delay = @DELAY@ fall_delay = @DELAY@)
adrive [fb_d] [fb] fb_edges
.model fb_edges dac_bridge(out_low = 0 out_high = @VDD@ t_rise = 50p t_fall = 50p)

* hold the taps and the output, and load the bias and pulse inputs
rx0 x0 vss 10k
rx1 x1 vss 10k
rstarve n_starve vss 100k
rout clk_out vss 10k
rring vdd i_ring 20k
rpulse pulse vss 100k
rpd pd vss 1meg
.ends maupil_osc
