* reaq_vco, extracted by Magic
.subckt reaq_vco vdd vss
.ends
