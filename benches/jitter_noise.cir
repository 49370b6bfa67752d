* Maupil jitter bench, ring node noise at frozen points of the cycle
* Each copy holds the third stage's input x2 and its output x0 at one point of the
* swing, taken from the kick run. The noise currents into the twelve x0 nodes are
* read through the holding sources, summed by noiseless sensors, and each stage
* device's share is written, so one analysis serves every point. The parameter file holds the corner, the cells, v_int, v_prop,
* the band and pump codes and the held levels x2_k and x0_k.
.include jitter_noise_params.spice

vsupply vdd 0 {vdd}
vv_int v_int 0 dc {v_int} ac 1
vv_prop v_prop 0 dc {v_prop}

* point 1
xbias_1 icp3 icp2 icp1 icp0 i_int_1 i_prop_1 i_ring_1 i_inj_1 v_mid_1 vdd 0 bias
xring_1 v_int v_prop i_ring_1 band3 band2 band1 band0 pulse_1 x0_1 x1_1 x2_1 n_starve_1 vdd 0 ring
rpulse_1 pulse_1 0 1k
vx2_1 x2_1 0 dc {x2_1}
vx0_1 x0_1 0 dc {x0_1}
hsense_1 sense_1 0 vx0_1 1

* point 2
xbias_2 icp3 icp2 icp1 icp0 i_int_2 i_prop_2 i_ring_2 i_inj_2 v_mid_2 vdd 0 bias
xring_2 v_int v_prop i_ring_2 band3 band2 band1 band0 pulse_2 x0_2 x1_2 x2_2 n_starve_2 vdd 0 ring
rpulse_2 pulse_2 0 1k
vx2_2 x2_2 0 dc {x2_2}
vx0_2 x0_2 0 dc {x0_2}
hsense_2 sense_2 sense_1 vx0_2 1

* point 3
xbias_3 icp3 icp2 icp1 icp0 i_int_3 i_prop_3 i_ring_3 i_inj_3 v_mid_3 vdd 0 bias
xring_3 v_int v_prop i_ring_3 band3 band2 band1 band0 pulse_3 x0_3 x1_3 x2_3 n_starve_3 vdd 0 ring
rpulse_3 pulse_3 0 1k
vx2_3 x2_3 0 dc {x2_3}
vx0_3 x0_3 0 dc {x0_3}
hsense_3 sense_3 sense_2 vx0_3 1

* point 4
xbias_4 icp3 icp2 icp1 icp0 i_int_4 i_prop_4 i_ring_4 i_inj_4 v_mid_4 vdd 0 bias
xring_4 v_int v_prop i_ring_4 band3 band2 band1 band0 pulse_4 x0_4 x1_4 x2_4 n_starve_4 vdd 0 ring
rpulse_4 pulse_4 0 1k
vx2_4 x2_4 0 dc {x2_4}
vx0_4 x0_4 0 dc {x0_4}
hsense_4 sense_4 sense_3 vx0_4 1

* point 5
xbias_5 icp3 icp2 icp1 icp0 i_int_5 i_prop_5 i_ring_5 i_inj_5 v_mid_5 vdd 0 bias
xring_5 v_int v_prop i_ring_5 band3 band2 band1 band0 pulse_5 x0_5 x1_5 x2_5 n_starve_5 vdd 0 ring
rpulse_5 pulse_5 0 1k
vx2_5 x2_5 0 dc {x2_5}
vx0_5 x0_5 0 dc {x0_5}
hsense_5 sense_5 sense_4 vx0_5 1

* point 6
xbias_6 icp3 icp2 icp1 icp0 i_int_6 i_prop_6 i_ring_6 i_inj_6 v_mid_6 vdd 0 bias
xring_6 v_int v_prop i_ring_6 band3 band2 band1 band0 pulse_6 x0_6 x1_6 x2_6 n_starve_6 vdd 0 ring
rpulse_6 pulse_6 0 1k
vx2_6 x2_6 0 dc {x2_6}
vx0_6 x0_6 0 dc {x0_6}
hsense_6 sense_6 sense_5 vx0_6 1

* point 7
xbias_7 icp3 icp2 icp1 icp0 i_int_7 i_prop_7 i_ring_7 i_inj_7 v_mid_7 vdd 0 bias
xring_7 v_int v_prop i_ring_7 band3 band2 band1 band0 pulse_7 x0_7 x1_7 x2_7 n_starve_7 vdd 0 ring
rpulse_7 pulse_7 0 1k
vx2_7 x2_7 0 dc {x2_7}
vx0_7 x0_7 0 dc {x0_7}
hsense_7 sense_7 sense_6 vx0_7 1

* point 8
xbias_8 icp3 icp2 icp1 icp0 i_int_8 i_prop_8 i_ring_8 i_inj_8 v_mid_8 vdd 0 bias
xring_8 v_int v_prop i_ring_8 band3 band2 band1 band0 pulse_8 x0_8 x1_8 x2_8 n_starve_8 vdd 0 ring
rpulse_8 pulse_8 0 1k
vx2_8 x2_8 0 dc {x2_8}
vx0_8 x0_8 0 dc {x0_8}
hsense_8 sense_8 sense_7 vx0_8 1

* point 9
xbias_9 icp3 icp2 icp1 icp0 i_int_9 i_prop_9 i_ring_9 i_inj_9 v_mid_9 vdd 0 bias
xring_9 v_int v_prop i_ring_9 band3 band2 band1 band0 pulse_9 x0_9 x1_9 x2_9 n_starve_9 vdd 0 ring
rpulse_9 pulse_9 0 1k
vx2_9 x2_9 0 dc {x2_9}
vx0_9 x0_9 0 dc {x0_9}
hsense_9 sense_9 sense_8 vx0_9 1

* point 10
xbias_10 icp3 icp2 icp1 icp0 i_int_10 i_prop_10 i_ring_10 i_inj_10 v_mid_10 vdd 0 bias
xring_10 v_int v_prop i_ring_10 band3 band2 band1 band0 pulse_10 x0_10 x1_10 x2_10 n_starve_10 vdd 0 ring
rpulse_10 pulse_10 0 1k
vx2_10 x2_10 0 dc {x2_10}
vx0_10 x0_10 0 dc {x0_10}
hsense_10 sense_10 sense_9 vx0_10 1

* point 11
xbias_11 icp3 icp2 icp1 icp0 i_int_11 i_prop_11 i_ring_11 i_inj_11 v_mid_11 vdd 0 bias
xring_11 v_int v_prop i_ring_11 band3 band2 band1 band0 pulse_11 x0_11 x1_11 x2_11 n_starve_11 vdd 0 ring
rpulse_11 pulse_11 0 1k
vx2_11 x2_11 0 dc {x2_11}
vx0_11 x0_11 0 dc {x0_11}
hsense_11 sense_11 sense_10 vx0_11 1

* point 12
xbias_12 icp3 icp2 icp1 icp0 i_int_12 i_prop_12 i_ring_12 i_inj_12 v_mid_12 vdd 0 bias
xring_12 v_int v_prop i_ring_12 band3 band2 band1 band0 pulse_12 x0_12 x1_12 x2_12 n_starve_12 vdd 0 ring
rpulse_12 pulse_12 0 1k
vx2_12 x2_12 0 dc {x2_12}
vx0_12 x0_12 0 dc {x0_12}
hsense_12 sense_12 sense_11 vx0_12 1

* node capacitance of x0 with the stage resting low
xbias_c icp3 icp2 icp1 icp0 i_int_c i_prop_c i_ring_c i_inj_c v_mid_c vdd 0 bias
xring_c v_int v_prop i_ring_c band3 band2 band1 band0 pulse_c x0_c x1_c x2_c n_starve_c vdd 0 ring
rpulse_c pulse_c 0 1k
vx2_c x2_c 0 dc {vdd}
iprobe 0 x0_c dc 0 ac 1
xw_x0_c x0_c 0 cparasitic c=2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option gminsteps=20 noopiter
ac lin 1 1g 1g
wrdata jitter_noise_c.txt real(v(x0_c)) imag(v(x0_c))
noise v(sense_12) vv_int dec 4 1k 1g 1
setplot noise1
wrdata jitter_noise.txt onoise_n.xring_1.xmpi3.nsg13_lv_pmos onoise_n.xring_1.xmni3.nsg13_lv_nmos onoise_n.xring_1.xmps3.nsg13_lv_pmos onoise_n.xring_1.xmns3.nsg13_lv_nmos onoise_n.xring_2.xmpi3.nsg13_lv_pmos onoise_n.xring_2.xmni3.nsg13_lv_nmos onoise_n.xring_2.xmps3.nsg13_lv_pmos onoise_n.xring_2.xmns3.nsg13_lv_nmos onoise_n.xring_3.xmpi3.nsg13_lv_pmos onoise_n.xring_3.xmni3.nsg13_lv_nmos onoise_n.xring_3.xmps3.nsg13_lv_pmos onoise_n.xring_3.xmns3.nsg13_lv_nmos onoise_n.xring_4.xmpi3.nsg13_lv_pmos onoise_n.xring_4.xmni3.nsg13_lv_nmos onoise_n.xring_4.xmps3.nsg13_lv_pmos onoise_n.xring_4.xmns3.nsg13_lv_nmos onoise_n.xring_5.xmpi3.nsg13_lv_pmos onoise_n.xring_5.xmni3.nsg13_lv_nmos onoise_n.xring_5.xmps3.nsg13_lv_pmos onoise_n.xring_5.xmns3.nsg13_lv_nmos onoise_n.xring_6.xmpi3.nsg13_lv_pmos onoise_n.xring_6.xmni3.nsg13_lv_nmos onoise_n.xring_6.xmps3.nsg13_lv_pmos onoise_n.xring_6.xmns3.nsg13_lv_nmos onoise_n.xring_7.xmpi3.nsg13_lv_pmos onoise_n.xring_7.xmni3.nsg13_lv_nmos onoise_n.xring_7.xmps3.nsg13_lv_pmos onoise_n.xring_7.xmns3.nsg13_lv_nmos onoise_n.xring_8.xmpi3.nsg13_lv_pmos onoise_n.xring_8.xmni3.nsg13_lv_nmos onoise_n.xring_8.xmps3.nsg13_lv_pmos onoise_n.xring_8.xmns3.nsg13_lv_nmos onoise_n.xring_9.xmpi3.nsg13_lv_pmos onoise_n.xring_9.xmni3.nsg13_lv_nmos onoise_n.xring_9.xmps3.nsg13_lv_pmos onoise_n.xring_9.xmns3.nsg13_lv_nmos onoise_n.xring_10.xmpi3.nsg13_lv_pmos onoise_n.xring_10.xmni3.nsg13_lv_nmos onoise_n.xring_10.xmps3.nsg13_lv_pmos onoise_n.xring_10.xmns3.nsg13_lv_nmos onoise_n.xring_11.xmpi3.nsg13_lv_pmos onoise_n.xring_11.xmni3.nsg13_lv_nmos onoise_n.xring_11.xmps3.nsg13_lv_pmos onoise_n.xring_11.xmns3.nsg13_lv_nmos onoise_n.xring_12.xmpi3.nsg13_lv_pmos onoise_n.xring_12.xmni3.nsg13_lv_nmos onoise_n.xring_12.xmps3.nsg13_lv_pmos onoise_n.xring_12.xmns3.nsg13_lv_nmos
.endc
.end
