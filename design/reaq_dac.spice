.subckt reaq_dac_unit vdd vss vb vbc sel selb ioutp ioutn
* SINK AND CASCODE
XMs src vb vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 48 um2 for 0.6% sigma, Vov about 0.25 V
XMc cas vbc src vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the stack fits under 0.65 V

* STEERING PAIR
XMp ioutp selp cas vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn ioutn seln cas vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DRIVERS
* sel and selb come from two registers of the logic. Every select change then
* has one rising and one falling input, and each switch gate is driven by one
* of two equal inverters, so both switches see mirror-image edges at every corner.
* sel and selb must arrive within about 3 ps of each other, because at ss_cold
* each ps of skew moves the charge by about 0.00004 code a toggle.
XMip selp selb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin selp selb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMjp seln sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMjn seln sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
Csrc src vss 2f
Ccas cas vss 2f
Cselp selp vss 2f
Cseln seln vss 2f
.ends

.subckt reaq_dac vdd vss ibias sel0 sel1 sel2 selb0 selb1 selb2 ioutp ioutn
* REFERENCE BRANCH
* ibias lands on the cascode gate, and R_c lifts it above the sink gate by 0.3 V, so the sinks keep 0.3 V of drain
XRc ibias vb vss sky130_fd_pr__res_high_po_0p35 l=44 $ 45 kohm
XMcr vb ibias srcr vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of the unit cascode
XMsr srcr vb vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica of the unit sink, 1:1
Cvb vb vss 2f
Cvbc ibias vss 2f
Csrcr srcr vss 2f

* UNITS
Xu0 vdd vss vb ibias sel0 selb0 ioutp ioutn reaq_dac_unit
Xu1 vdd vss vb ibias sel1 selb1 ioutp ioutn reaq_dac_unit
Xu2 vdd vss vb ibias sel2 selb2 ioutp ioutn reaq_dac_unit
.ends
