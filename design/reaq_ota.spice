.subckt reaq_ota vdd vss inp inn outp outn vocm ibias

* BIAS
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, 5 uA per um
XMBN pb ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the PMOS reference is cascoded like the sources it feeds, so they copy it at the same drain voltage
XMBP bx pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.25 uA per um
XMBC pb pcas bx vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* CASCODE BIAS
* each cascode gate is a diode voltage plus a resistor drop: 0.43 V for the long NMOS sinks, 0.25 V for the PMOS sources
XMNCP ncas pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XRNC ncas nr vss sky130_fd_pr__res_high_po_0p35 l=41.5
XMNCD nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPCN pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
XRPC pr pcas vss sky130_fd_pr__res_high_po_0p35 l=24.16
XMPCD pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* INPUT PAIR
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA, wide for 0.22 V at ss_cold
XMIP fn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMIN fp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* FOLDING SINKS AND NMOS CASCODES
XMSN fn ibias vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 90 uA, long for low flicker noise in band
XMSP fp ibias vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMCN outn ncas fn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCP outp ncas fp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS SOURCES AND CASCODES
* a quarter of each source is fixed and the rest follows the common-mode loop, which then covers the corners' mirror errors
XMFN sn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMFP sp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQN sn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 30 uA
XMQP sp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMKN outn pcas sn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMKP outp pcas sp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* COMMON-MODE FEEDBACK
XRSP outp cm vss sky130_fd_pr__res_high_po_0p35 l=1204 $ 1.2 Mohm, above the cascodes' output resistance at 1.62 V
XRSN outn cm vss sky130_fd_pr__res_high_po_0p35 l=1204
* the bypass capacitors keep the sense node's 600 kohm and 60 fF pole out of the loop
XCSP outp cm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF
XCSN outn cm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XMXS cd cm ct vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXR cmc vocm ct vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXT ct ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
XMXD cd cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMXC cx cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10 uA, 1:3 into XMQN and XMQP
XMXK cmc pcas cx vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* COMPENSATION
XCLP outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
XCLN outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* WIRE LOADS
Cpb pb vss 2f
Cbx bx vss 2f
Ccx cx vss 2f
Cncas ncas vss 2f
Cnr nr vss 2f
Cpcas pcas vss 2f
Cpr pr vss 2f
Ctail tail vss 2f
Cfn fn vss 2f
Cfp fp vss 2f
Csn sn vss 2f
Csp sp vss 2f
Ccm cm vss 2f
Ccd cd vss 2f
Ccmc cmc vss 2f
Cct ct vss 2f
.ends
