.control
set num_threads=1
.include $ROOT/benches/vco_code_search.inc
let f0 = freq[best]
let f0u = freq[default]

* RAILS
* Runs 0 and 1 hold the default code with the control at either rail, run 2 code 7, the fastest, at
* the upper rail, and run 3 code 0, the slowest, at the lower rail.
* Run 3 reads two periods in a longer window, so that a ring down to about 30 MHz is still read.
let rails = -1 * unitvec(4)
foreach run 0 1 2 3
  let pick = default
  let periods = 4
  let tstop = 95e-9
  if $run = 2
    let pick = 7
  end
  if $run = 3
    let pick = 0
    let periods = 2
    let tstop = 120e-9
  end
  let middle = 1 + periods/2
  let last = 1 + periods
  let b0 = pick - 2*floor(pick/2)
  let b1 = floor(pick/2) - 2*floor(pick/4)
  let b2 = floor(pick/4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  let side = 1 - 2*(($run = 1) + ($run = 3))
  alterparam rail = $&side
  reset
  save v(ph0) v(half)
  tran 10p $&tstop 0 20p
  unlet ta tm tb
  meas tran ta when v(ph0)=v(half) rise=1 td=25n
  meas tran tm when v(ph0)=v(half) rise=$&middle td=25n
  meas tran tb when v(ph0)=v(half) rise=$&last td=25n
  if abs((tb - tm) - (tm - ta)) > 0.01*(tb - ta)/2
    echo "error: ring not settled at a rail, run $run"
    quit 1
  end
  let rails[$run] = periods/(tb - ta)/1e6
  destroy all
end
if vecmin(rails) le 0
  echo "error: no frequency in run 0, 1, 2 or 3"
  quit 1
end
let fmaxdef = rails[0]
if rails[1] > fmaxdef
  let fmaxdef = rails[1]
end
let fmax = rails[2]
let fmin = rails[3]
if f0 le 0 | f0u le 0
  echo "error: no free-running frequency"
  quit 1
end

echo "f0_mhz = $&f0"
echo "trim_code = $&best"
echo "f0_untrimmed_mhz = $&f0u"
echo "fmax_default_mhz = $&fmaxdef"
echo "fmax_mhz = $&fmax"
echo "fmin_mhz = $&fmin"
echo "power_mw = $&power"
.endc
