.subckt reaq_vref vdd vss vref vocm ibota ibvco ibdac

* V-TO-I AMPLIFIER
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ I_ref/2
XMI1 nd vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um2 for offset
XMI2 og x tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML1 nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, its flicker noise reaches the DAC
XML2 og nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCC og vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF dominant pole

* FOLLOWER AND R_REF
* a native follower keeps its gate near 0.6 V, inside the amplifier's output range at ss_cold
XMF pb og x vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRR1 x r1 vss sky130_fd_pr__res_high_po_0p35 l=24.16 $ 25 kohm, the R_in unit
XRR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=24.16
XRR3 r2 vss vss sky130_fd_pr__res_high_po_0p35 l=24.16

* REFERENCE BRANCH
* the cascodes keep every precise copy at the drain voltage of XMR, so ibdac matches I_ref whatever the DAC input sits at
XMR ar pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 12 um2 unit, Vsg 0.44 V at ff_hot holds it and its cascode
XMRC pb pc ar vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CASCODE BIAS
* a plain PMOS diode holds pc 0.3 to 0.4 V under pb, since its threshold tracks that of XMR
XMPC pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPS pc nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the amplifier's load, I_ref/4

* PRECISE OUTPUTS
XMD ad pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDC ibdac pc ad vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMV av pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMVC vocm pc av vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRV1 vocm v1 vss sky130_fd_pr__res_high_po_0p35 l=24.16 $ 2 R_ref
XRV2 v1 v2 vss sky130_fd_pr__res_high_po_0p35 l=24.16
XRV3 v2 v3 vss sky130_fd_pr__res_high_po_0p35 l=24.16
XRV4 v3 v4 vss sky130_fd_pr__res_high_po_0p35 l=24.16
XRV5 v4 v5 vss sky130_fd_pr__res_high_po_0p35 l=24.16
XRV6 v5 vss vss sky130_fd_pr__res_high_po_0p35 l=24.16

* BIAS OUTPUTS
* the copies share the length of XMR, so ibota and ibvco follow I_ref over process
* W is 5.8 um rather than 6 because they sit at a larger drain voltage than XMR
XMO1 ibota pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.8 l=2 ad=1.682 as=1.682 pd=12.18 ps=12.18
XMO2 ibota pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.8 l=2 ad=1.682 as=1.682 pd=12.18 ps=12.18
XMO3 ibota pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.8 l=2 ad=1.682 as=1.682 pd=12.18 ps=12.18
XMO4 ibvco pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.8 l=2 ad=1.682 as=1.682 pd=12.18 ps=12.18
XMO5 ibvco pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.8 l=2 ad=1.682 as=1.682 pd=12.18 ps=12.18
XMO6 ibvco pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.8 l=2 ad=1.682 as=1.682 pd=12.18 ps=12.18

* START-UP
* kick stays high until the amplifier's load carries current, and meanwhile XSU3 pulls pb down
XSU1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
XSU2 kick nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSU3 pb kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
Ctail tail vss 2f
Cnd nd vss 2f
Cog og vss 2f
Cx x vss 2f
Cpb pb vss 2f
Cpc pc vss 2f
Car ar vss 2f
Cad ad vss 2f
Cav av vss 2f
Ckick kick vss 2f
Cr1 r1 vss 2f
Cr2 r2 vss 2f
Cv1 v1 vss 2f
Cv2 v2 vss 2f
Cv3 v3 vss 2f
Cv4 v4 vss 2f
Cv5 v5 vss 2f
.ends
