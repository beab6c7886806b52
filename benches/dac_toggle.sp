REAQ DAC, charge error of a switching unit
.param toggle=10n low=0 high=1
.csparam vdd_c={vdd}

* SUPPLY AND REFERENCE
vsup vdd 0 pwl(0 0 2n {vdd})
vrs vref_src 0 pwl(0 0 2n 0.5)
rrs vref_src vref 50
xref vdd 0 vref vocm ibota ibvco ibdac reaq_vref

* REFERENCE LOADS
xmob ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cocm vocm 0 20f

* SELECT
* Unit 0 switches every toggle period with 60 ps edges, as the logic's outputs do; the edges are kept off
* the period grid because a pulse edge on a multiple of 10 ns stopped ngspice with a timestep error.
* selb is the exact complement, as from the logic's second register.
vs0 s0src 0 pulse({vdd*low} {vdd*high} 201.3n 60p 60p {toggle - 6e-11} {2*toggle})
rs0 s0src sel0 50
cs0 sel0 0 3f
vs0b s0bsrc 0 pulse({vdd*(1 - low)} {vdd*(1 - high)} 201.3n 60p 60p {toggle - 6e-11} {2*toggle})
rs0b s0bsrc selb0 50
cs0b selb0 0 3f

* OUTPUTS
* the virtual grounds sit at 0.65 V, and the sources read the current of each side
xdac vdd 0 ibdac sel0 0 0 selb0 vdd vdd iop ion reaq_dac
vop iop 0 0.65
von ion 0 0.65

.control
set num_threads=1
let rate = vector(3)
let level = vector(3)
let rate[0] = 1/10n
let rate[1] = 1/40n
save i(vop) i(von)

* SWITCHING EVERY 10 NS AND EVERY 40 NS
foreach run 0 1
  if $run = 1
    alterparam toggle = 40n
    reset
  end
  tran 10p 1240n 0 20p uic
  meas tran ip avg i(vop) from=400n to=1200n
  meas tran in avg i(von) from=400n to=1200n
  let level[$run] = ip - in
  destroy all
end

* UNIT HELD ON
alterparam low = 1
reset
tran 10p 1240n 0 20p uic
meas tran ip avg i(vop) from=400n to=1200n
meas tran in avg i(von) from=400n to=1200n
let level[2] = ip - in
destroy all

* UNIT HELD OFF
alterparam low = 0
alterparam high = 0
reset
tran 10p 1240n 0 20p uic
meas tran ip avg i(vop) from=400n to=1200n
meas tran in avg i(von) from=400n to=1200n
let off = ip - in

* ERROR A TOGGLE
* One code is one unit for one period, and a selected unit lowers i(vop) - i(von).
let unit = off - level[2]
if unit le 0
  echo "error: the unit does not steer"
  quit 1
end
let error = -(level[0] - level[1]) / (rate[0] - rate[1]) / (unit*10n)
let pulse = 2*error*10n*1e12
let unit_ua = unit*1e6/2
let error_abs = abs(error)
echo "unit_ua = $&unit_ua"
echo "toggle_error_codes = $&error"
echo "toggle_error_abs_codes = $&error_abs"
echo "pulse_error_ps = $&pulse"
.endc
.end
