varactor_cv: varactor C and Q at 622.31 MHz against vtune
* ============================================================================
* varactor_cv.sp    varactor C-V and Q at 622.31 MHz
* ============================================================================

.param vgate = 0.38
.param mode  = 2
.param fosc  = 622.31e6
.param swing = 0.06

* Device under test
xdut node tune gate 0 varactor

* Sources
vsig src   0 dc 0.7 ac 1 sin(0.7 {swing} {fosc})
rsig src   node 5
vtun tsrc  0 dc 0.9
rtun tsrc  tune 1k
vgat gsrc  0 dc {vgate}
rgat gsrc  gate 1k
vsup sup   0 dc {vdd}
rsup sup   0 100k

* Bias block, for its vgate alone
vbdd bdd   0 dc {vdd}
ibrf bdd   biref 20u
xbias bdd 0 biref bpbias bvgate bnbias bias

* Gate bias mode
* mode = 0 runs the sweeps at the vgate that centers the curve, mode = 1 at
* the vgate parameter, and mode = 2 at the vgate of the bias block.
vmod mode  0 dc {mode}
rmod mode  0 100k

.control
set noaskquit
let w = 2*pi*622.31e6
let top = @vsup[dc]
let nominal = @vgat[dc]
let hold = @vmod[dc]
op
let biased = v(bvgate)
destroy
save v(node) i(vsig)

* ----------------------------------------------------------------------------
* Gate bias that centers the curve on vtune = 0.9 V
* ----------------------------------------------------------------------------
let ends = vector(3)
let ends[0] = 0
let ends[1] = 0.9
let ends[2] = 1.62
let point = vector(3)
let lower = -0.1
let upper = 0.9
let n = 0
while n < 12
  let trial = (lower + upper)/2
  alter vgat dc = trial
  let j = 0
  while j < 3
    let vt = ends[j]
    alter vtun dc = vt
    ac lin 1 622.31e6 622.31e6
    let point[j] = imag(-i(vsig)/v(node))
    destroy
    let j = j + 1
  end
  if point[1] gt (point[0] + point[2])/2
    let lower = trial
  else
    let upper = trial
  end
  let n = n + 1
end
let centered = (lower + upper)/2
alter vgat dc = centered
if hold gt 0.5
  alter vgat dc = nominal
end
if hold gt 1.5
  alter vgat dc = biased
end
let used = @vgat[dc]

* ----------------------------------------------------------------------------
* C-V midpoint, where C is halfway between its minimum and its value at vdd
* ----------------------------------------------------------------------------
let sweep = vector(91)
let k = 0
while k < 91
  let vt = k*0.02
  alter vtun dc = vt
  ac lin 1 622.31e6 622.31e6
  let sweep[k] = imag(-i(vsig)/v(node))
  destroy
  let k = k + 1
end
alter vtun dc = top
ac lin 1 622.31e6 622.31e6
let highest = imag(-i(vsig)/v(node))
destroy
let half = (vecmin(sweep) + highest)/2
let midpoint = -1
let k = 1
while k < 91
  if midpoint lt 0
    if sweep[k] ge half
      if sweep[k-1] lt half
        let midpoint = 0.02*(k - 1 + (half - sweep[k-1])/(sweep[k] - sweep[k-1]))
      end
    end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Small signal
* ----------------------------------------------------------------------------
let tunes = vector(6)
let tunes[0] = 0
let tunes[1] = 0.45
let tunes[2] = 0.9
let tunes[3] = 1.35
let tunes[4] = 1.62
let tunes[5] = top
let cap = vector(6)
let quality = vector(6)
let k = 0
while k < 6
  let vt = tunes[k]
  alter vtun dc = vt
  ac lin 1 622.31e6 622.31e6
  let y = -i(vsig)/v(node)
  let cap[k] = imag(y)/w*1e12
  let quality[k] = imag(y)/real(y)
  destroy
  let k = k + 1
end

* Channel resistance
* BSIM4 in its quasi-static default leaves out the channel resistance, which
* is the main loss of the bank, so Q is taken again with acnqsmod set.
alter @m.xdut.xbank.msky130_fd_pr__pfet_01v8_lvt[acnqsmod] = 1
let qnqs = vector(6)
let k = 0
while k < 6
  let vt = tunes[k]
  alter vtun dc = vt
  ac lin 1 622.31e6 622.31e6
  let y = -i(vsig)/v(node)
  let qnqs[k] = imag(y)/real(y)
  destroy
  let k = k + 1
end
alter @m.xdut.xbank.msky130_fd_pr__pfet_01v8_lvt[acnqsmod] = 0

* ----------------------------------------------------------------------------
* Large signal, fundamental over the last 6 cycles
* ----------------------------------------------------------------------------
let large = vector(3)
let amplitude = vector(3)
let pick = vector(3)
let pick[0] = 0
let pick[1] = 2
let pick[2] = 4
let k = 0
while k < 3
  let index = pick[k]
  let vt = tunes[index]
  alter vtun dc = vt
  tran 4p 19.2830n 0 4p
  linearize v(node) i(vsig)
  let window = time ge 9.6415e-9
  let span = mean(window)
  let phase = 2*pi*622.31e6*time
  let vc = 2*mean(v(node)*cos(phase)*window)/span
  let vs = 2*mean(v(node)*sin(phase)*window)/span
  let ic = -2*mean(i(vsig)*cos(phase)*window)/span
  let is = -2*mean(i(vsig)*sin(phase)*window)/span
  let vmag2 = vc*vc + vs*vs
  let b = (vc*is - vs*ic)/vmag2
  let large[k] = -b/w*1e12
  let amplitude[k] = sqrt(vmag2)*1e3
  destroy
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let c0 = cap[0]
let c1 = cap[1]
let c2 = cap[2]
let c3 = cap[3]
let c4 = cap[4]
let c5 = cap[5]
let q0 = quality[0]
let q2 = quality[2]
let q5 = quality[5]
let n0 = qnqs[0]
let n1 = qnqs[1]
let n2 = qnqs[2]
let n3 = qnqs[3]
let n5 = qnqs[5]
let up = c4 - c2
let down = c2 - c0
let l0 = large[0]
let l2 = large[1]
let l4 = large[2]
let lup = l4 - l2
let ldown = l2 - l0
let smallest = vecmin(amplitude)
echo "vgate_center_v = $&centered"
echo "vgate_bias_v = $&biased"
echo "vgate_v = $&used"
echo "midpoint_v = $&midpoint"
echo "c_0v0_pf = $&c0"
echo "c_0v45_pf = $&c1"
echo "c_0v9_pf = $&c2"
echo "c_1v35_pf = $&c3"
echo "c_1v62_pf = $&c4"
echo "c_vdd_pf = $&c5"
echo "up_pf = $&up"
echo "down_pf = $&down"
echo "q_0v0 = $&q0"
echo "q_0v9 = $&q2"
echo "q_vdd = $&q5"
echo "q_nqs_0v0 = $&n0"
echo "q_nqs_0v45 = $&n1"
echo "q_nqs_0v9 = $&n2"
echo "q_nqs_1v35 = $&n3"
echo "q_nqs_vdd = $&n5"
echo "c_large_0v0_pf = $&l0"
echo "c_large_0v9_pf = $&l2"
echo "c_large_1v62_pf = $&l4"
echo "up_large_pf = $&lup"
echo "down_large_pf = $&ldown"
echo "swing_mv = $&smallest"
.endc
.end
