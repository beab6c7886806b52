.subckt reaq_saff vdd vss clk inp inn q
* STRONGARM STAGE
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the pair, fast decision
XMinp xn inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate load on every ring buffer
XMinn xp inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMln outn outp xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlp outp outn xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE
XMrn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, only resets between edges
XMrp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the tail nodes to avoid hysteresis
XMrxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NAND SR LATCH
* outn falls when inp > inn, which sets q
XMs1p q outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1n q outn s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2n s1 qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1p qb outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1n qb outp r1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2n r1 q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
Ctail tail vss 2f
Cxn xn vss 2f
Cxp xp vss 2f
Coutn outn vss 2f
Coutp outp vss 2f
Cqb qb vss 2f
Cs1 s1 vss 2f
Cr1 r1 vss 2f
.ends

.subckt reaq_sampler_inv vdd vss a y
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt reaq_sampler_drv vdd vss a y
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight tails and 32 precharge gates
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt reaq_sampler vdd vss clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 d0 d1 d2 d3 d4 d5 d6 d7 clko
* CLOCK BUFFERS
* clko is one inversion after clkb, like clks, so the logic samples the counter at the flip-flops' edge
Xin vdd vss clk clkb reaq_sampler_inv
Xdrv vdd vss clkb clks reaq_sampler_drv
Xo vdd vss clkb clko reaq_sampler_inv

* PHASE FLIP-FLOPS
* flip-flop k compares ph(k) with ph(k+4), so every ring buffer drives exactly one input
Xff0 vdd vss clks ph0 ph4 d0 reaq_saff
Xff1 vdd vss clks ph1 ph5 d1 reaq_saff
Xff2 vdd vss clks ph2 ph6 d2 reaq_saff
Xff3 vdd vss clks ph3 ph7 d3 reaq_saff
Xff4 vdd vss clks ph4 ph0 d4 reaq_saff
Xff5 vdd vss clks ph5 ph1 d5 reaq_saff
Xff6 vdd vss clks ph6 ph2 d6 reaq_saff
Xff7 vdd vss clks ph7 ph3 d7 reaq_saff

* WIRE LOADS
Cclkb clkb vss 2f
Cclks clks vss 10f
.ends
