* TRIM SEARCH
* f rises with the code, so a bisection from the default code ends on the two codes around the
* target, and the nearer one is kept
let target = 200
let default = 3
let freq = -1 * unitvec(8)
let power = -1 * unitvec(1)
let low = 0
let high = 8
let code = default
while low lt high
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  save v(ph0) v(half) i(vsup) v(vdd)
  tran 10p 90n 0 20p
  unlet ta tm tb
  meas tran ta when v(ph0)=v(half) rise=1 td=25n
  meas tran tm when v(ph0)=v(half) rise=4 td=25n
  meas tran tb when v(ph0)=v(half) rise=7 td=25n
  if abs((tb - tm) - (tm - ta)) > 0.01*(tb - ta)/2
    echo "error: ring not settled at code $&code"
    quit 1
  end
  let f = 6/(tb - ta)/1e6
  let freq[code] = f
  if freq[code] le 0
    echo "error: no frequency at code $&code"
    quit 1
  end
  echo "f_code{$&code}_mhz = $&f"
  if code = default
    unlet iavg vavg
    meas tran iavg avg i(vsup) from=25n to=90n
    meas tran vavg avg v(vdd) from=25n to=90n
    let power[0] = -iavg*vavg*1e3
    if power le 0
      echo "error: no supply power at code $&code"
      quit 1
    end
  end
  * vectors made while the transient plot is current go with it, so the bounds are set by index
  if f lt target
    let low[0] = code + 1
  else
    let high[0] = code
  end
  destroy all
  let code = floor((low + high)/2)
end

let best = low
if best gt 7
  let best = 7
end
if best gt 0
  if abs(freq[best - 1] - target) lt abs(freq[best] - target)
    let best = best - 1
  end
end
if freq[best] le 0 | power le 0
  echo "error: search incomplete"
  quit 1
end
let b0 = best - 2*floor(best/2)
let b1 = floor(best/2) - 2*floor(best/4)
let b2 = floor(best/4)
alterparam bit0 = $&b0
alterparam bit1 = $&b1
alterparam bit2 = $&b2
