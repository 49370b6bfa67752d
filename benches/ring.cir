* Maupil ring bench
.include ring_params.spice

* supply, output load and the oscillator
vsupply vdd 0 {vdd}
xload clk_out 0 cparasitic c=200f
xosc v_int v_prop i_ring band3 band2 band1 band0 n3 n2 n1 n0 pulse x0 x1 n_starve clk_out fb vdd 0 maupil_osc
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid vdd 0 bias

* the injector's loads on the ring when it is off
xsample0 late0 late0b 0 x0 vdd vdd 0 sg13g2_dfrbp_1
xsample1 late1 late1b 0 x1 vdd vdd 0 sg13g2_dfrbp_1
rpulse pulse 0 1k

* controls, held by sources and altered point by point
vv_int v_int 0 dc 0.6
vv_prop v_prop 0 dc {vdd/2}

* codes through 1 kOhm: band altered, N = 8, icp = 8
vcode_band3 band3_s 0 dc 0
vcode_band2 band2_s 0 dc 0
vcode_band1 band1_s 0 dc 0
vcode_band0 band0_s 0 dc 0
rcode_band3 band3_s band3 1k
rcode_band2 band2_s band2 1k
rcode_band1 band1_s band1 1k
rcode_band0 band0_s band0 1k
vcode_n3 n3_s 0 dc {vdd}
vcode_n2 n2_s 0 dc 0
vcode_n1 n1_s 0 dc 0
vcode_n0 n0_s 0 dc 0
rcode_n3 n3_s n3 1k
rcode_n2 n2_s n2 1k
rcode_n1 n1_s n1 1k
rcode_n0 n0_s n0 1k
vcode_icp3 icp3_s 0 dc {vdd}
vcode_icp2 icp2_s 0 dc 0
vcode_icp1 icp1_s 0 dc 0
vcode_icp0 icp0_s 0 dc 0
rcode_icp3 icp3_s icp3 1k
rcode_icp2 icp2_s icp2 1k
rcode_icp1 icp1_s icp1 1k
rcode_icp0 icp0_s icp0 1k

.ic v(x0)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* go to source stepping early, because the references and the pump followers
* make the direct and gmin-stepped operating points slow to converge
option gminsteps=20 noopiter

* every band at both ends of v_int, then bands 0 and 1 at v_mid
let point = 0
while point < 34
  if point < 32
    let band = floor(point / 2)
    let control = 0.3 + 0.6 * (point - 2 * band)
  else
    let band = point - 32
    let control = vdd_level / 2
  end
  let bit3 = floor(band / 8)
  let bit2 = floor(band / 4) - 2 * bit3
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit0 = band - 2 * floor(band / 2)
  alter vcode_band3 dc = $&bit3 * $&vdd_level
  alter vcode_band2 dc = $&bit2 * $&vdd_level
  alter vcode_band1 dc = $&bit1 * $&vdd_level
  alter vcode_band0 dc = $&bit0 * $&vdd_level
  alter vv_int dc = $&control

  * give the slow half of the bank time for enough cycles at the slow corner
  if band < 8
    tran 5p 12n 0 12p
  else
    tran 5p 20n 0 12p
  end
  let name = point + 1000
  set file = ring_{$&name}.txt
  wrdata $file v(clk_out) v(fb) v(xosc.x2)
  destroy all
  let point = point + 1
end
.endc
.end
