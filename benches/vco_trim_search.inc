.control
set num_threads=1
.include $ROOT/benches/vco_code_search.inc
let f0 = freq[best]
let f0u = freq[default]

* CEILING
* Runs 0 and 1 hold the default code with the control at either rail, run 2 code 7, the fastest, at the upper rail.
let ceiling = -1 * unitvec(3)
foreach run 0 1 2
  let pick = default
  if $run = 2
    let pick = 7
  end
  let b0 = pick - 2*floor(pick/2)
  let b1 = floor(pick/2) - 2*floor(pick/4)
  let b2 = floor(pick/4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  let side = 1 - 2*($run = 1)
  alterparam rail = $&side
  reset
  save v(ph0) v(half)
  tran 10p 95n 0 20p
  unlet ta tm tb
  meas tran ta when v(ph0)=v(half) rise=1 td=25n
  meas tran tm when v(ph0)=v(half) rise=3 td=25n
  meas tran tb when v(ph0)=v(half) rise=5 td=25n
  if abs((tb - tm) - (tm - ta)) > 0.01*(tb - ta)/2
    echo "error: ring not settled at the ceiling, run $run"
    quit 1
  end
  let ceiling[$run] = 4/(tb - ta)/1e6
  destroy all
end
let fmaxdef = ceiling[0]
if ceiling[1] > fmaxdef
  let fmaxdef = ceiling[1]
end
let fmax = ceiling[2]
if vecmin(ceiling) le 0
  echo "error: no ceiling in run 0, 1 or 2"
  quit 1
end
if f0 le 0 | f0u le 0
  echo "error: no free-running frequency"
  quit 1
end

echo "f0_mhz = $&f0"
echo "trim_code = $&best"
echo "f0_untrimmed_mhz = $&f0u"
echo "fmax_default_mhz = $&fmaxdef"
echo "fmax_mhz = $&fmax"
echo "power_mw = $&power"
.endc
