* Behavioural output buffer for bring-up

.subckt buf in out vdd vss
bdrive drive vss v = {vdd / 2} * (1 + tanh(20 * (v(in, vss) - {vdd / 2})))
rout drive out 100
.ends buf
