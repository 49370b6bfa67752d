* Maupil pump match bench
.include pump_dc_params.spice
.include attempt.spice

vsupply vdd 0 {vdd}
.csparam supply={vdd}

* references, both pumps and the drawn ring as their load. The ring's supply
* is held at 0.3 V, below threshold: with the ring at its metastable point the
* first point of a sweep found a wrong solution at tt, 1.14 V and -40 C on the
* extraction. The forced outputs don't see the ring either way.
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid 0 vdd 0 bias
xcp_int up upb dn dnb loop_en i_int v_mid v_int vdd 0 cp_int
xcp_prop up upb dn dnb loop_en i_prop v_mid v_prop vdd 0 cp_prop
vsupply_ring vdd_ring 0 0.3
xinjected_ring v_int v_prop i_ring band3 band2 band1 band0 pulse x0 x1 x2 n_starve pg clk_out 0 vdd_ring 0 injected_ring
xw_pulse pulse 0 cparasitic c=2f
rpulse pulse 0 1k
xload clk_out 0 cparasitic c=200f
xw_x2 x2 0 cparasitic c=3f

* both outputs forced through sensing sources
vforce force 0 dc 0.6
vsense_int force v_int dc 0
vsense_prop force v_prop dc 0

* codes through 1 kOhm
vcode_icp3 icp3_s 0 dc {vdd}
rcode_icp3 icp3_s icp3 1k
vcode_icp2 icp2_s 0 dc {vdd}
rcode_icp2 icp2_s icp2 1k
vcode_icp1 icp1_s 0 dc {vdd}
rcode_icp1 icp1_s icp1 1k
vcode_icp0 icp0_s 0 dc {vdd}
rcode_icp0 icp0_s icp0 1k
vcode_band3 band3_s 0 dc 0
rcode_band3 band3_s band3 1k
vcode_band2 band2_s 0 dc 0
rcode_band2 band2_s band2 1k
vcode_band1 band1_s 0 dc 0
rcode_band1 band1_s band1 1k
vcode_band0 band0_s 0 dc 0
rcode_band0 band0_s band0 1k
vcode_up up_s 0 dc 0
rcode_up up_s up 1k
vcode_upb upb_s 0 dc {vdd}
rcode_upb upb_s upb 1k
vcode_dn dn_s 0 dc 0
rcode_dn dn_s dn 1k
vcode_dnb dnb_s 0 dc {vdd}
rcode_dnb dnb_s dnb 1k
vcode_loop_en loop_en_s 0 dc {vdd}
rcode_loop_en loop_en_s loop_en 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Leave out ngspice's transient operating point, which is bounded in simulated
* time only. An operating point that fails ends the run, and the runner tries
* the next way of attempt.spice.
optran 1 1 1 0 1n 0
* Keep ngspice's own dynamic gmin stepping, because the OSDI models ignore the
* device gmin that gminsteps > 1 steps. The 1 pS shunt on every node ties the
* nodes that only off devices reach, without which ss at -40 C can stall.
option rshunt=1e12
if op_way > 0
  option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
end

* idle, up and dn at icp = 15
dc vforce 0.3 0.9 0.025
wrdata pump_dc_15_idle.txt i(vsense_int) i(vsense_prop)
destroy all
alter vcode_up dc = supply
alter vcode_upb dc = 0
dc vforce 0.3 0.9 0.025
wrdata pump_dc_15_up.txt i(vsense_int) i(vsense_prop)
destroy all
alter vcode_up dc = 0
alter vcode_upb dc = supply
alter vcode_dn dc = supply
alter vcode_dnb dc = 0
dc vforce 0.3 0.9 0.025
wrdata pump_dc_15_dn.txt i(vsense_int) i(vsense_prop)
destroy all

* the same at icp = 8
alter vcode_icp2 dc = 0
alter vcode_icp1 dc = 0
alter vcode_icp0 dc = 0
dc vforce 0.3 0.9 0.025
wrdata pump_dc_8_dn.txt i(vsense_int) i(vsense_prop)
destroy all
alter vcode_dn dc = 0
alter vcode_dnb dc = supply
dc vforce 0.3 0.9 0.025
wrdata pump_dc_8_idle.txt i(vsense_int) i(vsense_prop)
destroy all
alter vcode_up dc = supply
alter vcode_upb dc = 0
dc vforce 0.3 0.9 0.025
wrdata pump_dc_8_up.txt i(vsense_int) i(vsense_prop)
destroy all
.endc
.end
