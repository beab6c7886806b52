REAQ quantizer logic through d_cosim with an ideal ring

.param vdd=1.8 tclk=10n t0=2n tedge=20p tlat=1n
.param fring=193.75e6 trel=40.3n
.param tring={t0 - 0.25/(8*fring)}

* IDEAL PHASE FLIP-FLOPS
* Each d bit holds the ring state seen at the last clock edge, from tlat after
* that edge. The ring is a quarter of a state past ph0 at the first edge.
.func sample_time(t) {t0 + tclk*floor((t - t0 - tlat)/tclk)}
.func ring_state(t) {floor(8*fring*(sample_time(t) - tring))}
.func fine_state(t) {ring_state(t) - 8*floor(ring_state(t)/8)}
.func johnson_bit(t, k) {(fine_state(t) - k - 8*floor((fine_state(t) - k)/8)) < 4 ? vdd : 0}

* SOURCES
vclk   clk_a   0 pulse(0 {vdd} {t0 - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
vrst   rst_a   0 pwl(0 0 {trel} 0 {trel + tedge} {vdd})
vcclk0 cclk0_a 0 pulse(0 {vdd} {tring - tedge/2} {tedge} {tedge} {0.5/fring - tedge} {1/fring})
vcclk4 cclk4_a 0 pulse({vdd} 0 {tring - tedge/2} {tedge} {tedge} {0.5/fring - tedge} {1/fring})
bd0 d0_a 0 v={johnson_bit(time, 0)}
bd1 d1_a 0 v={johnson_bit(time, 1)}
bd2 d2_a 0 v={johnson_bit(time, 2)}
bd3 d3_a 0 v={johnson_bit(time, 3)}
bd4 d4_a 0 v={johnson_bit(time, 4)}
bd5 d5_a 0 v={johnson_bit(time, 5)}
bd6 d6_a 0 v={johnson_bit(time, 6)}
bd7 d7_a 0 v={johnson_bit(time, 7)}

* INPUT LOADS
cclk   clk_a   0 2f
crst   rst_a   0 2f
ccclk0 cclk0_a 0 2f
ccclk4 cclk4_a 0 2f
cd0 d0_a 0 2f
cd1 d1_a 0 2f
cd2 d2_a 0 2f
cd3 d3_a 0 2f
cd4 d4_a 0 2f
cd5 d5_a 0 2f
cd6 d6_a 0 2f
cd7 d7_a 0 2f

* LOGIC
ain [clk_a rst_a cclk0_a cclk4_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a]
+ [clk rst_n cclk0 cclk4 d7 d6 d5 d4 d3 d2 d1 d0] to_digital
alogic [clk rst_n cclk0 cclk4 d7 d6 d5 d4 d3 d2 d1 d0] [selb2 selb1 selb0 sel2 sel1 sel0 q1 q0] reaq
aout [selb2 selb1 selb0 sel2 sel1 sel0 q1 q0] [selb2_a selb1_a selb0_a sel2_a sel1_a sel0_a q1_a q0_a] to_analog

csel2 sel2_a 0 10f
csel1 sel1_a 0 10f
csel0 sel0_a 0 10f
cselb2 selb2_a 0 10f
cselb1 selb1_a 0 10f
cselb0 selb0_a 0 10f
cq1   q1_a   0 10f
cq0   q0_a   0 10f

.model to_digital adc_bridge(in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model reaq d_cosim(simulation="build/cosim/reaq_cosim.so" delay=20p)

.control
set num_threads=1
let failures = 0

* CASES
* Each case is a ring frequency and a reset release time. The last eight
* release rst_n 80 ps before clock edges 2, 4 .. 16, which the ring meets in
* fine states 7, 6 .. 0.
let fcase = vector(12)
let rcase = vector(12)
let fcase[0] = 175e6
let fcase[1] = 193.75e6
let fcase[2] = 200e6
let fcase[3] = 212.5e6
let rcase[0] = 40.3e-9
let rcase[1] = 40.3e-9
let rcase[2] = 40.3e-9
let rcase[3] = 40.3e-9
let m = 0
while m lt 8
  let fcase[m + 4] = 193.75e6
  let rcase[m + 4] = 2e-9 + (2*m + 2)*10e-9 - 80e-12
  let m = m + 1
end

let tclk = 10e-9
let t0 = 2e-9
let tstep = 10e-12
let tstop = 300e-9
let nclk = floor((tstop - t0 - 8e-9)/tclk) + 1

let c = 0
while c lt 12
  let fr = fcase[c]
  let tr = rcase[c]
  alterparam fring = $&fr
  alterparam trel = $&tr
  reset
  tran 10p 300n 0 10p
  linearize v(q1_a) v(q0_a) v(sel2_a) v(sel1_a) v(sel0_a) v(selb2_a) v(selb1_a) v(selb0_a)

  * first clock that follows the quantizer
  let tring = t0 - 0.25/(8*fr)
  let edge4 = ceil((tr - tring)*fr - 0.5)
  let running = tring + (edge4 + 0.5)/fr
  let kfirst = ceil((running - t0)/tclk) + 1

  let delta = 8*fr*tclk
  let checked = 0
  let wrong = 0
  let codesum = 0
  let pointer = 0
  let k = 2
  while k lt nclk
    let i = floor((t0 + k*tclk + 7e-9)/tstep + 0.5)
    let qv = -1
    let sv = -1
    let qv = 2*(v(q1_a)[i] gt 0.9) + (v(q0_a)[i] gt 0.9)
    let sv = 4*(v(sel2_a)[i] gt 0.9) + 2*(v(sel1_a)[i] gt 0.9) + (v(sel0_a)[i] gt 0.9)
    let sbv = 4*(v(selb2_a)[i] gt 0.9) + 2*(v(selb1_a)[i] gt 0.9) + (v(selb0_a)[i] gt 0.9)
    if k lt kfirst
      * reset pattern, code 1 on unit 0 then code 2 on units 1 and 2
      let qe = 1 + (k - 2*floor(k/2))
      let se = 1 + 5*(qe - 1)
      let pointer = 2 - qe
    else
      let dphase = floor(0.25 + delta*k) - floor(0.25 + delta*(k - 1))
      let qe = dphase - 14
      if qe lt 0
        let qe = 0
      end
      if qe gt 3
        let qe = 3
      end
      let se = 0
      let u = 0
      while u lt 3
        let offset = u - pointer - 3*floor((u - pointer)/3)
        if offset lt qe
          let se = se + 2^u
        end
        let u = u + 1
      end
      let pointer = pointer + qe - 3*floor((pointer + qe)/3)
      let codesum = codesum + qv
    end
    let checked = checked + 1
    if qv ne qe
      let wrong = wrong + 1
    else
      if sv ne se
        let wrong = wrong + 1
      else
        if sbv ne 7 - se
          let wrong = wrong + 1
        end
      end
    end
    let k = k + 1
  end

  if checked ne nclk - 2
    let wrong = wrong + 1
  end
  let nrun = nclk - kfirst
  let meancode = codesum/nrun
  echo check ring $&fr Hz release $&tr s first clock $&kfirst clocks $&checked mean code $&meancode wrong $&wrong
  let failures = failures + wrong
  destroy all
  let c = c + 1
end

echo failures = $&failures
if failures gt 0
  quit 1
end
quit 0
.endc

.end
