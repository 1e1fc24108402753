* vn_capbank: charge ratio of C_beta to C_F at codes 0, 32 and 55, C_F and the parasitic on X

* The bank alone, as in the active slot: X held near VREFP by a source through a small
* resistor (the OTA's virtual ground), XT joined to it as by its switch, every other plate
* held at VCM. Six 100 ns windows each step one pin by 0.1 V with a 1 ns edge: OUTP, OUTN,
* BBP, BBN, then the X sources themselves. The network is linear, so the differential drive
* of the active slot (P up, N down) is the difference of the single steps. Each window's
* charge is the integral of the holding current over the 40 ns after its step less the
* leakage that flowed before it, per volt that the stepped pin moved: the keepers draw
* current from BB through the clear bits while their tops relax, so BB stops some
* microvolts short of its source.
.param vcm=0.55
.param vx=0.85
.param dv=0.1
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* SUPPLY AND REFERENCE
Vsup vsup 0 {vddd}
Rsup vsup vddd 1
Rgnd vss 0 1
Vref vref0 0 {vx}
Rref vref0 vrefp 50

* CODE from static logic outputs
Vc0 c0 0 {b0*vddd}
Vc1 c1 0 {b1*vddd}
Vc2 c2 0 {b2*vddd}
Vc3 c3 0 {b3*vddd}
Vc4 c4 0 {b4*vddd}
Vc5 c5 0 {b5*vddd}
Rc0 c0 code0 1k
Rc1 c1 code1 1k
Rc2 c2 code2 1k
Rc3 c3 code3 1k
Rc4 c4 code4 1k
Rc5 c5 code5 1k

* VIRTUAL GROUND
* X through 10 Ohm; XT through 100 Ohm, a closed XT-to-X switch fast enough that the
* slowest node (a set bit's top behind its code switch) settles within each window. The X
* sources step in the last two windows.
Vxp xp0 0 pwl(0 {vx} 420n {vx} 421n {vx+dv})
Vxn xn0 0 pwl(0 {vx} 520n {vx} 521n {vx+dv})
Rxp xp0 xp 10
Rxn xn0 xn 10
Vxtp xtp0 0 {vx}
Vxtn xtn0 0 {vx}
Rxtp xtp0 xtp 100
Rxtn xtn0 xtn 100

* DRIVEN PLATES
* OUT from the OTA and BB from the other path's output, through 50 Ohm with 1 ns edges
Voutp outp0 0 pwl(0 {vcm} 20n {vcm} 21n {vcm+dv})
Voutn outn0 0 pwl(0 {vcm} 120n {vcm} 121n {vcm+dv})
Vbbp bbp0 0 pwl(0 {vcm} 220n {vcm} 221n {vcm+dv})
Vbbn bbn0 0 pwl(0 {vcm} 320n {vcm} 321n {vcm+dv})
Routp outp0 outp 50
Routn outn0 outn 50
Rbbp bbp0 bbp 50
Rbbn bbn0 bbn 50

* HELD PLATES at VCM, through 50 Ohm: C_D reset, the input bottoms at VCM
Vcm vcm0 0 {vcm}
Rcm vcm0 vcm 50
Rxdp vcm xdp 50
Rxdn vcm xdn 50
Rbi1p vcm bi1p 50
Rbi1n vcm bi1n 50
Rbi2p vcm bi2p 50
Rbi2n vcm bi2n 50
Rbdp vcm bdp 50
Rbdn vcm bdn 50

X1 xp xn outp outn xtp xtn xdp xdn bi1p bi1n bi2p bi2n bdp bdn bbp bbn
+ code0 code1 code2 code3 code4 code5 vrefp vddd vss vn_capbank

.control
set num_threads=1
* Trapezoidal steps integrate a capacitor's current to its exact change of charge
option method=trap reltol=1e-5 abstol=1e-15 chgtol=1e-20
save i(vxp) i(vxn) i(vxtp) i(vxtn) v(xp) v(xn) v(outp) v(outn) v(bbp) v(bbn)
let failed = 0
compose codes values 0 32 55
compose starts values 20n 120n 220n 320n 420n 520n
let k = 0
let worst = 0
let ratio = 0
let ideal = 0
let err = 0
let code = 0
let bit = 0
let c_f_ff = 0
let cx_par_ff = 0
let b = 0
let t0 = 0
let t1 = 0
let tb = 0
let qa = 0
let qb = 0
let ia = 0
let ib = 0
let w = 0
let va = 0
let vb = 0
let dvw = 0
* charge per volt into X and XT of each side, and into X alone, by window
compose qp values 0 0 0 0 0 0
compose qn values 0 0 0 0 0 0
compose qx values 0 0 0 0 0 0
while k < 3
  let code = codes[k]
  let bit = code
  let b = bit - 2*floor(bit/2)
  alterparam b0 = $&b
  let bit = floor(bit/2)
  let b = bit - 2*floor(bit/2)
  alterparam b1 = $&b
  let bit = floor(bit/2)
  let b = bit - 2*floor(bit/2)
  alterparam b2 = $&b
  let bit = floor(bit/2)
  let b = bit - 2*floor(bit/2)
  alterparam b3 = $&b
  let bit = floor(bit/2)
  let b = bit - 2*floor(bit/2)
  alterparam b4 = $&b
  let bit = floor(bit/2)
  let b = bit - 2*floor(bit/2)
  alterparam b5 = $&b
  reset
  tran 0.05n 620n
  let w = 0
  while w < 6
    let tb = starts[w] - 1n
    let t0 = starts[w] - 1n
    let t1 = starts[w] + 39n
    * how far the stepped pin moved
    let va = -1
    let vb = -1
    if w = 0
      meas tran va find v(outp) at=$&t0
      meas tran vb find v(outp) at=$&t1
    end
    if w = 1
      meas tran va find v(outn) at=$&t0
      meas tran vb find v(outn) at=$&t1
    end
    if w = 2
      meas tran va find v(bbp) at=$&t0
      meas tran vb find v(bbp) at=$&t1
    end
    if w = 3
      meas tran va find v(bbn) at=$&t0
      meas tran vb find v(bbn) at=$&t1
    end
    if w = 4
      meas tran va find v(xp) at=$&t0
      meas tran vb find v(xp) at=$&t1
    end
    if w = 5
      meas tran va find v(xn) at=$&t0
      meas tran vb find v(xn) at=$&t1
    end
    let dvw = vb - va
    if dvw < 0.05
      let failed = failed + 1
      let dvw = 1
    end
    * P side: X and XT
    let qa = -1
    let qb = -1
    let ia = -1
    let ib = -1
    meas tran qa integ i(vxp) from=$&t0 to=$&t1
    meas tran qb integ i(vxtp) from=$&t0 to=$&t1
    meas tran ia find i(vxp) at=$&tb
    meas tran ib find i(vxtp) at=$&tb
    if qa = -1
      let failed = failed + 1
    end
    if qb = -1
      let failed = failed + 1
    end
    let qx[w] = (qa - ia*40n)/dvw
    let qp[w] = (qa + qb - (ia + ib)*40n)/dvw
    * N side
    let qa = -1
    let qb = -1
    meas tran qa integ i(vxn) from=$&t0 to=$&t1
    meas tran qb integ i(vxtn) from=$&t0 to=$&t1
    meas tran ia find i(vxn) at=$&tb
    meas tran ib find i(vxtn) at=$&tb
    if qa = -1
      let failed = failed + 1
    end
    if qb = -1
      let failed = failed + 1
    end
    let qn[w] = (qa + qb - (ia + ib)*40n)/dvw
    let w = w + 1
  end
  * windows: 0 OUTP, 1 OUTN, 2 BBP, 3 BBN, 4 XP, 5 XN; differential drive
  let ideal = (26 + code)/41
  let ratio = (qp[2] - qp[3])/(qp[0] - qp[1])
  let err = 1e6*(ratio/ideal - 1)
  echo "code $&code: side P, beta error $&err ppm"
  let err = abs(err)
  if err > worst
    let worst = err
  end
  let ratio = (qn[3] - qn[2])/(qn[1] - qn[0])
  let err = 1e6*(ratio/ideal - 1)
  echo "code $&code: side N, beta error $&err ppm"
  let err = abs(err)
  if err > worst
    let worst = err
  end
  if code = 0
    let c_f_ff = 1e15*abs(qp[0] - qp[1])
    let cx_par_ff = 1e15*(abs(qx[4]) - abs(qx[0]))
  end
  let k = k + 1
end

if failed > 0
  echo "error: $&failed failed measures in the capacitor bank bench"
  quit 1
end
let beta_err_ppm = worst
print beta_err_ppm
print c_f_ff
print cx_par_ff
.endc
.end
