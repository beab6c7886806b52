.subckt reaq_dac vdd vss
.ends
