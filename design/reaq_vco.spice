.subckt reaq_vco vdd vss vctlp vctln ibias trim0 trim1 trim2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cclk0 cclk4

* BIAS
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20.08 l=1 ad=5.8232 as=5.8232 pd=40.74 ps=40.74 $ 20 uA, so every 2 um of width at l=1 copies 2 uA

* V-TO-I
* Each follower runs at a fixed current, so its source copies its gate and the whole control difference
* falls across XRD. The shunts supply the resistor current, and XMOP hands the vctlp side on to the mirror.
* The sn side has the smaller tail: once the resistor takes all of it the control gains no more current,
* so the ring's ceiling is set by bias.
XMTP sp ibias vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=1 ad=5.104 as=5.104 pd=35.78 ps=35.78 $ 17.6 uA, so the shunt carries 13 uA at zero control
XMTN sn ibias vss vss sky130_fd_pr__nfet_01v8 w=9.9 l=1 ad=2.871 as=2.871 pd=20.38 ps=20.38 $ 9.9 uA limits the resistor current, fmax under 370 MHz at ff_hot
XMFP xp vctlp sp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, so sp keeps 0.3 V for the tail at ss_cold
XMFN xn vctln sn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ an eighth of XMFP at an eighth of its current, so both Vgs are equal
XMGP sp xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shunt, low Vt leaves the follower 0.3 V at ss_cold
XMGN sn xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOP vo xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMGP
XRD sp sn vss sky130_fd_pr__res_high_po_0p35 l=20.0 $ about 20 kOhm sets Kvco

* FOLLOWER BIAS
XMDI ib ibias vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 4.4 uA
XMIB ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMIP xp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ long, so the follower current stays fixed as xp moves
XMIN xn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ 0.55 uA, a short soft limit above the linear range

* OUTPUT MIRROR
* XRPD raises the mirror's gain with its current, about 15 % in slope over the range at tt, which cancels
* most of the ring's own concave curve. Without it the ring alone bends the sweep by 1.4 % of span.
XRPD vs vss vss sky130_fd_pr__res_high_po_1p41 l=1.5 $ about 0.6 kOhm at tt
XMVD vo vo vs vss sky130_fd_pr__nfet_01v8_lvt w=8.0 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMVC vpd vo vss vss sky130_fd_pr__nfet_01v8_lvt w=7.0 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 7/8 of XMVD keeps the zero-control current that XRPD raises

* TRIM DAC
XMF vpd ibias vss vss sky130_fd_pr__nfet_01v8 w=2.66 l=1 ad=0.7714 as=0.7714 pd=5.9 ps=5.9 $ 2.66 uA floor, two pairs on the trim row's finger grid
XMD0 ts0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ 1.3 uA, about 5% of f0
XMW0 vpd trim0 ts0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMD1 ts1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.66 l=1 ad=0.7714 as=0.7714 pd=5.9 ps=5.9 $ 2.66 uA
XMW1 vpd trim1 ts1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2 ts2 ibias vss vss sky130_fd_pr__nfet_01v8 w=5.32 l=1 ad=1.5428 as=1.5428 pd=11.22 ps=11.22 $ 5.3 uA, code 7 at about +20% for ss_cold
XMW2 vpd trim2 ts2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STARVING MIRRORS
XMPD vpd vpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt diode sums the V-to-I, trim and floor
XMPB vgn vpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ full copy, so the sinks follow the diode with twice the area
XMND vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ half of XMK, 2 um2

* RING
* Each stage inverts n(k) into n(k+5), modulo 8, so n(k) lags n0 by k*45 degrees and n(k+4) is its complement.
* Keepers of a tenth of the forward inverter let the ring latch at start-up with both outputs of every stage equal, so they are near 0.4 of it.
XMS1 pt1 vpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.5 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ about 2.1 times the diode current, 200 MHz at code 3 with the drawn ring's wiring
XMK1 nb1 vgn vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.5 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ same current as the source
XMPA1 n5 n0 pt1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, so the starving current sets the delay
XMNA1 n5 n0 nb1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide, so the starving current sets the delay
XMPB1 n1 n4 pt1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB1 n1 n4 nb1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMQA1 n5 n1 pt1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ keeper
XMRA1 n5 n1 nb1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMQB1 n1 n5 pt1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMRB1 n1 n5 nb1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

XMS2 pt2 vpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.5 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMK2 nb2 vgn vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.5 ad=2.552 as=2.552 pd=18.18 ps=18.18
XMPA2 n2 n5 pt2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA2 n2 n5 nb2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPB2 n6 n1 pt2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB2 n6 n1 nb2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMQA2 n2 n6 pt2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMRA2 n2 n6 nb2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMQB2 n6 n2 pt2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMRB2 n6 n2 nb2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

XMS3 pt3 vpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.5 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMK3 nb3 vgn vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.5 ad=2.552 as=2.552 pd=18.18 ps=18.18
XMPA3 n7 n2 pt3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA3 n7 n2 nb3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPB3 n3 n6 pt3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB3 n3 n6 nb3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMQA3 n7 n3 pt3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMRA3 n7 n3 nb3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMQB3 n3 n7 pt3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMRB3 n3 n7 nb3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

XMS4 pt4 vpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.5 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMK4 nb4 vgn vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.5 ad=2.552 as=2.552 pd=18.18 ps=18.18
XMPA4 n4 n7 pt4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA4 n4 n7 nb4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPB4 n0 n3 pt4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB4 n0 n3 nb4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMQA4 n4 n0 pt4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMRA4 n4 n0 nb4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMQB4 n0 n4 pt4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMRB4 n0 n4 nb4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* BUFFERS
XMU0 m0 n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, to load the ring node lightly
XMV0 m0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMY0 ph0 m0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives one SAFF input
XMZ0 ph0 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG0 cclk0 m0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ counter clock
XMH0 cclk0 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU1 m1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV1 m1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMY1 ph1 m1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMZ1 ph1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1 dm1 m1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ unused copy keeps every ring node equally loaded
XMH1 dm1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU2 m2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV2 m2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMY2 ph2 m2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMZ2 ph2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2 dm2 m2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMH2 dm2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU3 m3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV3 m3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMY3 ph3 m3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMZ3 ph3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3 dm3 m3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMH3 dm3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU4 m4 n4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV4 m4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMY4 ph4 m4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMZ4 ph4 m4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4 cclk4 m4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMH4 cclk4 m4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU5 m5 n5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV5 m5 n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMY5 ph5 m5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMZ5 ph5 m5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG5 dm5 m5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMH5 dm5 m5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU6 m6 n6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV6 m6 n6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMY6 ph6 m6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMZ6 ph6 m6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG6 dm6 m6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMH6 dm6 m6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU7 m7 n7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV7 m7 n7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMY7 ph7 m7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMZ7 ph7 m7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG7 dm7 m7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMH7 dm7 m7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends reaq_vco
