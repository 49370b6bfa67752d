* The cells of bench spe
* div
.subckt div clk fb vdd vss
.ends div
