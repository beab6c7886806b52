.control
set num_threads=1
let target = 200
let default = 3
let freq = vector(8)
let best = vector(1) - 1
let besterr = vector(1) + 1e9
let power = vector(1) - 1

* SEARCH
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam bit0 = $b0
      alterparam bit1 = $b1
      alterparam bit2 = $b2
      reset
      save v(ph0) v(half) i(vsup) v(vdd)
      tran 10p 380n 0 20p uic
      let code = 4*$b2 + 2*$b1 + $b0
      unlet ta tm tb
      meas tran ta when v(ph0)=v(half) rise=1 td=300n
      meas tran tm when v(ph0)=v(half) rise=4 td=300n
      meas tran tb when v(ph0)=v(half) rise=7 td=300n
      if abs((tb - tm) - (tm - ta)) > 0.01*(tb - ta)/2
        echo "error: ring not settled at code $&code"
        quit 1
      end
      let f = 6/(tb - ta)/1e6
      let freq[code] = f
      echo "f_code{$&code}_mhz = $&f"
      if abs(f - target) < besterr
        let besterr[0] = abs(f - target)
        let best[0] = code
      end
      if code = default
        unlet iavg vavg
        meas tran iavg avg i(vsup) from=300n to=380n
        meas tran vavg avg v(vdd) from=300n to=380n
        let power[0] = -iavg*vavg*1e3
      end
      destroy all
    end
  end
end

* CEILING
* Runs 0 and 1 hold the default code with the control at either rail, run 2 the fastest code at the upper rail.
let fastest = vector(1)
let fmaxcode = vector(1)
foreach c 0 1 2 3 4 5 6 7
  if freq[$c] > fastest
    let fastest[0] = freq[$c]
    let fmaxcode[0] = $c
  end
end
let ceiling = vector(3)
foreach run 0 1 2
  let pick = default
  let side = 1 - 2*($run = 1)
  if $run = 2
    let pick = fmaxcode
  end
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        if 4*$b2 + 2*$b1 + $b0 = pick
          alterparam bit0 = $b0
          alterparam bit1 = $b1
          alterparam bit2 = $b2
        end
      end
    end
  end
  alterparam rail = $&side
  reset
  save v(ph0) v(half)
  tran 10p 380n 0 20p uic
  unlet ta tm tb
  meas tran ta when v(ph0)=v(half) rise=1 td=300n
  meas tran tm when v(ph0)=v(half) rise=3 td=300n
  meas tran tb when v(ph0)=v(half) rise=5 td=300n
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

if best < 0 | power <= 0
  echo "error: search incomplete"
  quit 1
end
let f0 = freq[best]
let f0u = freq[default]
echo "f0_mhz = $&f0"
echo "trim_code = $&best"
echo "f0_untrimmed_mhz = $&f0u"
echo "fmax_default_mhz = $&fmaxdef"
echo "fmax_mhz = $&fmax"
echo "power_mw = $&power"
.endc
