.subckt reaq_integrator vdd vss vinp vinn vgp vgn voutp voutn vocm ibias rst_n
XOTA vdd vss vgp vgn voutp voutn vocm ibias reaq_ota
Xnet vdd vss vinp vinn vgp vgn voutp voutn rst_n reaq_integrator_network
.ends

* the loop bench cuts the amplifier's inputs from this network, so it is a subcircuit of its own
.subckt reaq_integrator_network vdd vss vinp vinn vgp vgn voutp voutn rst_n
* INPUT RESISTORS
XRIP vinp vgp vss sky130_fd_pr__res_high_po_0p35 l=24.16 $ 25 kohm
XRIN vinn vgn vss sky130_fd_pr__res_high_po_0p35 l=24.16

* FEEDBACK
* R_z = 0.3 kohm + 1/gm, with gm = 0.60 mS for one input device at tt
XRZP vgp zp vss sky130_fd_pr__res_high_po_0p35 l=1.0 $ 1.96 kohm
XRZN vgn zn vss sky130_fd_pr__res_high_po_0p35 l=1.0
* top plates face R_z, bottom plates sit on the driven outputs
XCFP1 zp voutn sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 4 x 2.25 pF
XCFP2 zp voutn sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4
XCFP3 zp voutn sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4
XCFP4 zp voutn sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4
XCFN1 zn voutp sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4
XCFN2 zn voutp sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4
XCFN3 zn voutp sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4
XCFN4 zn voutp sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4

* RESET
XMRSP rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSN rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* low-Vt gates, since plain ones do not conduct at 0.65 V and 1.0 V at ss_cold
XMGN vgp rst vgn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ carries the input current at 0.65 V
XMGP vgp rst_n vgn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON voutp rst voutn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP voutp rst_n voutn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ conducts at 1.0 V with body effect

* WIRE LOADS
Crst rst vss 2f
Czp zp vss 2f
Czn zn vss 2f
.ends
