* The cells of bench ring
* injected_ring, extracted by Magic
.subckt injected_ring x0 vdd vss
.ends injected_ring
* div
.subckt div clk fb vdd vss
.ends div
