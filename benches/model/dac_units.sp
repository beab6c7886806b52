REAQ model bench, DAC unit currents and the charge error of a switching unit
.param s0=0 s1=0 s2=0 toggle=10n

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vrs vref_src 0 0.5
rrs vref_src vref 50
xref vdd 0 vref vocm ibota ibvco ibdac reaq_vref

* REFERENCE LOADS
xmob ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cocm vocm 0 20f

* SELECTS
* Unit 0 toggles with 60 ps edges, off the 10 ns grid, while units 1 and 2 hold their levels.
* Each selb is the complement of its sel, as from the logic's second register.
vs0 s0src 0 pulse({vdd*s0} {vdd} 21.3n 60p 60p {toggle - 6e-11} {2*toggle})
rs0 s0src sel0 50
cs0 sel0 0 3f
vs0b s0bsrc 0 pulse({vdd*(1 - s0)} 0 21.3n 60p 60p {toggle - 6e-11} {2*toggle})
rs0b s0bsrc selb0 50
cs0b selb0 0 3f
vs1 sel1 0 {vdd*s1}
vs1b selb1 0 {vdd*(1 - s1)}
vs2 sel2 0 {vdd*s2}
vs2b selb2 0 {vdd*(1 - s2)}

* OUTPUTS
* the virtual grounds sit at 0.65 V
xdac vdd 0 ibdac sel0 sel1 sel2 selb0 selb1 selb2 iop ion reaq_dac
vop iop 0 0.65
von ion 0 0.65

.control
set num_threads=1

* UNIT CURRENTS
* the toggling source holds its first level for the operating point
echo "pattern level_a" > dac_levels.txt
foreach pattern 0 1 2 3
  alterparam s0 = 0
  alterparam s1 = 0
  alterparam s2 = 0
  if $pattern = 1
    alterparam s0 = 1
  end
  if $pattern = 2
    alterparam s1 = 1
  end
  if $pattern = 3
    alterparam s2 = 1
  end
  reset
  op
  let level = i(vop) - i(von)
  echo "$pattern $&level" >> dac_levels.txt
  destroy all
end

* TOGGLING EVERY 10 NS AND EVERY 40 NS
* averaged over 240 ns, whole periods of both, from 80 ns after the first toggle
alterparam s0 = 0
alterparam s1 = 0
alterparam s2 = 0
echo "toggle_s level_a" > dac_toggle.txt
foreach period 10n 40n
  alterparam toggle = $period
  reset
  save i(vop) i(von)
  tran 10p 340n 0 20p
  meas tran ip avg i(vop) from=100n to=340n
  meas tran in avg i(von) from=100n to=340n
  let level = ip - in
  echo "$period $&level" >> dac_toggle.txt
  destroy all
end
.endc
.end
