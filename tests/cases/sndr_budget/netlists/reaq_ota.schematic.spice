.subckt reaq_ota vdd vss
.ends
