* Maupil pump bench circuit
vsupply vdd 0 {vdd}
vsupply_ring vdd_ring 0 {vdd}
.csparam supply={vdd}

* references, both pumps and the drawn ring as their load
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid 0 vdd 0 bias
xcp_int up upb dn dnb loop_en i_int v_mid v_int vdd 0 cp_int
xcp_prop up upb dn dnb loop_en i_prop v_mid v_prop vdd 0 cp_prop
xinjected_ring v_int v_prop i_ring band3 band2 band1 band0 pulse x0 x1 x2 n_starve pg clk_out 0 vdd_ring 0
+ injected_ring
xw_pulse pulse 0 cparasitic c=2f
rpulse pulse 0 1k
xload clk_out 0 cparasitic c=200f
xw_x2 x2 0 cparasitic c=3f

* detector for the pulse run, cut off from the pump inputs until then. It has its own
* enable, low at the operating point, because it can otherwise start with dn high.
xpfd ref fb pfd_en pfd_up pfd_upb pfd_dn pfd_dnb vdd 0 pfd
rlink_up pfd_up up 1e12
rlink_upb pfd_upb upb 1e12
rlink_dn pfd_dn dn 1e12
rlink_dnb pfd_dnb dnb 1e12
xw_up up 0 cparasitic c=3f
xw_upb upb 0 cparasitic c=3f
xw_dn dn 0 cparasitic c=3f
xw_dnb dnb 0 cparasitic c=3f
xw_ref ref 0 cparasitic c=4f
xw_fb fb 0 cparasitic c=4f

* outputs forced through sensing sources, left open for the hold test
* and while v_mid is read
vforce force 0 dc 0.6
vsense_int force sense_int dc 0
rforce_int sense_int v_int 1e12
vsense_prop force sense_prop dc 0
rforce_prop sense_prop v_prop 1e12

* codes through 1 kOhm
vcode_icp3 icp3_s 0 dc 0
rcode_icp3 icp3_s icp3 1k
vcode_icp2 icp2_s 0 dc 0
rcode_icp2 icp2_s icp2 1k
vcode_icp1 icp1_s 0 dc 0
rcode_icp1 icp1_s icp1 1k
vcode_icp0 icp0_s 0 dc 0
rcode_icp0 icp0_s icp0 1k
vcode_band3 band3_s 0 dc {vdd}
rcode_band3 band3_s band3 1k
vcode_band2 band2_s 0 dc {vdd}
rcode_band2 band2_s band2 1k
vcode_band1 band1_s 0 dc {vdd}
rcode_band1 band1_s band1 1k
vcode_band0 band0_s 0 dc {vdd}
rcode_band0 band0_s band0 1k
vcode_up up_s 0 dc 0
rcode_up up_s up 1k
vcode_upb upb_s 0 dc {vdd}
rcode_upb upb_s upb 1k
vcode_dn dn_s 0 dc 0
rcode_dn dn_s dn 1k
vcode_dnb dnb_s 0 dc {vdd}
rcode_dnb dnb_s dnb 1k
vcode_loop_en loop_en_s 0 dc 0
rcode_loop_en loop_en_s loop_en 1k
