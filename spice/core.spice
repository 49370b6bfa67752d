* Maupil analog core

* Drawn ring and buffer with the divider
.subckt maupil_osc v_int v_prop i_ring band3 band2 band1 band0 n3 n2 n1 n0 pulse x0 x1 n_starve clk_out fb pd vdd vss
xinjected_ring v_int v_prop i_ring band3 band2 band1 band0 pulse x0 x1 x2 n_starve pg clk_out pd vdd vss injected_ring
xdiv x2 n3 n2 n1 n0 fb pd vdd vss div

* Estimated routing from the drawn cell to the divider and the injector. The
* wiring inside the cell comes from its extraction.
xw_pulse pulse vss cparasitic c=2f
xw_x0 x0 vss cparasitic c=2f
xw_x1 x1 vss cparasitic c=2f
xw_x2 x2 vss cparasitic c=2f
xw_n_starve n_starve vss cparasitic c=3f
.ends maupil_osc

* Logic's loads on fb, late0 and late1, as printed by tools/logic_loads.py
* from the flow run of make flow on commit e024558 (6_final.def): the input
* pins on each net at their typ_1p20V_25C Liberty capacitance, and the routed
* wire inside the logic on its most used layer. The run from the logic's port
* to the analog core is assumed one side of the logic's die (354.8 um) on
* Metal3 until the floor plan exists. Wire is at the flow platform's setRC.tcl
* figures, 0.169 fF/um on Metal2 and 0.183 fF/um on Metal3. Print the lines
* again whenever the logic or its flow changes.
.subckt logic_loads fb late0 late1 vss
* fb: 1 sg13g2_buf_16/A, typ_1p20V_25C
xpin_fb fb vss cparasitic c=17.05f
* fb: 154.1 um routed on Metal2 in the logic, 354.8 um on Metal3 to the core
xw_fb fb vss cparasitic c=90.92f
* late0: 1 sg13g2_dlygate4sd3_1/A, typ_1p20V_25C
xpin_late0 late0 vss cparasitic c=1.50f
* late0: 20.3 um routed on Metal3 in the logic, 354.8 um on Metal3 to the core
xw_late0 late0 vss cparasitic c=68.57f
* late1: 1 sg13g2_dlygate4sd3_1/A, typ_1p20V_25C
xpin_late1 late1 vss cparasitic c=1.50f
* late1: 20.3 um routed on Metal3 in the logic, 354.8 um on Metal3 to the core
xw_late1 late1 vss cparasitic c=68.57f
.ends logic_loads

* Whole analog core
.subckt maupil_core ref clk_out fb late0 late1 n3 n2 n1 n0 band3 band2 band1 band0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 loop_en inj_en pd vdd vss

* detector and pumps
xpfd ref fb loop_en up upb dn dnb vdd vss pfd
xcp_int up upb dn dnb loop_en i_int v_mid v_int vdd vss cp_int
xcp_prop up upb dn dnb loop_en i_prop v_mid v_prop vdd vss cp_prop

* references
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid pd vdd vss bias

* injection, oscillator and divider
xinjector ref inj_en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 i_inj n_starve x0 x1 pulse
+ late0 late1 pd vdd vss injector
xosc v_int v_prop i_ring band3 band2 band1 band0 n3 n2 n1 n0 pulse x0 x1 n_starve clk_out fb pd vdd vss
+ maupil_osc

* estimated routing between blocks
xw_up up vss cparasitic c=3f
xw_upb upb vss cparasitic c=3f
xw_dn dn vss cparasitic c=3f
xw_dnb dnb vss cparasitic c=3f
xw_v_int v_int vss cparasitic c=4f
xw_v_prop v_prop vss cparasitic c=4f
xw_v_mid v_mid vss cparasitic c=6f
xw_i_int i_int vss cparasitic c=4f
xw_i_prop i_prop vss cparasitic c=4f
xw_i_ring i_ring vss cparasitic c=4f
xw_i_inj i_inj vss cparasitic c=4f
xw_fb fb vss cparasitic c=4f
xw_ref ref vss cparasitic c=4f

* the logic on the divider's and the samplers' outputs
xlogic fb late0 late1 vss logic_loads
.ends maupil_core
