* vn_comp: trip points with the dither pair straight and swapped, offset and decision time

* Each trial is one transient of two clocks: the first decision sets the latch to a known
* state, the input then moves while CK is low, and the second decision is read. The trip
* point is found by bisection over trials (0.015 mV resolution), from either stored state.
.param vcm=0.55
.param vprior=-0.15
.param vtrial=0
.param dpv=0.85
.param dnv=0.25

* SUPPLY
Vsup vsup 0 {vddd}
Rsup vsup vddd 1
Rgnd vss 0 1

* CLOCK
* A CMOS edge as the phase generator gives it: its CK inverter, fed with a 1 ns ramp that
* stands for the gate ahead of it, into the comparator and 25 fF of wire (35 fF in all,
* as the phase generator is sized for) gives CK edges of about 0.3 ns (ck_edge_ps).
* CK rises at about 20 ns and 270 ns and falls at about 145 ns.
Vclk ckin0 0 pulse({vddd} 0 20n 1n 1n 125n 250n)
Rclk ckin0 ckin 50
XKn ck ckin vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XKp ck ckin vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cwck ck vss 25f $ clock wire

* INPUT
* The OTA output as the comparator sees it: 1 kOhm into 2 pF. The input moves from the
* prior level to the trial level at 150 ns, 120 ns before the measured decision.
Vip inp0 0 pwl(0 {vcm+vprior/2} 150n {vcm+vprior/2} 151n {vcm+vtrial/2})
Vin inn0 0 pwl(0 {vcm-vprior/2} 150n {vcm-vprior/2} 151n {vcm-vtrial/2})
Rip inp0 inp 1k
Rin inn0 inn 1k
Cip inp vss 2p
Cin inn vss 2p

* DITHER GATES
* As vn_sc feeds them: the reference through a select switch of a few kOhm, 51 fF on the gate
Vdp dp0 0 {dpv}
Vdn dn0 0 {dnv}
Rdp dp0 dp 3k
Rdn dn0 dn 3k
Cdp dp vss 51f
Cdn dn vss 51f

* COMPARATOR
X1 vddd vss inp inn dp dn ck q qb vn_comp
Cq q vss 23f $ the DAC selects of vn_sc, 18 fF, and 5 fF of wire
Cqb qb vss 2f $ unused in the path, short wire

.control
set num_threads=1
save v(ck) v(q) v(qb) v(vsup)
* Vectors made after a tran belong to its plot and vanish at the next one, so every
* vector that lives across trials is made here, in the constant plot
let failed = 0
compose trip values 0 0 0 0
let k = 0
let h = 0
let odd = 0
let qprior = 0
let lo = 0
let hi = 0
let mid = 0
let step = 0
let q1 = 0
let q2 = 0
let side = 0
let vt = 0
let tck = 0
let tq = 0
let tqb = 0
let td = 0
let tdec_ps = 0
let lo10 = 0
let hi90 = 0
let t10 = 0
let t90 = 0

* TRIP POINTS BY BISECTION
* k = 0, 1: dither straight, from Q low and from Q high; k = 2, 3: the same swapped
while k < 4
  if k < 2
    alterparam dpv = 0.85
    alterparam dnv = 0.25
  else
    alterparam dpv = 0.25
    alterparam dnv = 0.85
  end
  let odd = k - 2*floor(k/2)
  if odd = 0
    alterparam vprior = -0.15
    let qprior = 0
  else
    alterparam vprior = 0.15
    let qprior = 1
  end
  let lo = -0.12
  let hi = 0.12
  let step = 0
  while step < 14
    let mid = (lo + hi)/2
    alterparam vtrial = $&mid
    reset
    tran 0.1n 300n
    let h = v(vsup)[0]/2
    let q1 = -1
    let q2 = -1
    meas tran q1 find v(q) at=140n
    meas tran q2 find v(q) at=299n
    if q1 < 0
      let failed = failed + 1
    end
    if q2 < 0
      let failed = failed + 1
    end
    * the first decision must have set the prior state
    if (q1 gt h) ne qprior
      let failed = failed + 1
    end
    if q2 gt h
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let trip[k] = (lo + hi)/2
  * a trip point at the end of the range is no trip point
  if abs(trip[k]) > 0.119
    let failed = failed + 1
  end
  let k = k + 1
end

* DECISION TIME AT 1 MV OVERDRIVE
* From Q low with the trip point plus 1 mV, and from Q high with it minus 1 mV (dither
* straight); the decision is complete when the later of Q and QB crosses half the supply
alterparam dpv = 0.85
alterparam dnv = 0.25
let tdec_ps = 0
let side = 0
while side < 2
  if side = 0
    alterparam vprior = -0.15
    let vt = trip[0] + 1e-3
  else
    alterparam vprior = 0.15
    let vt = trip[1] - 1e-3
  end
  alterparam vtrial = $&vt
  reset
  tran 0.01n 300n
  let h = v(vsup)[0]/2
  let tck = -1
  let tq = -1
  let tqb = -1
  meas tran tck when v(ck)=$&h rise=1 td=260n
  if side = 0
    meas tran tq when v(q)=$&h rise=1 td=260n
    meas tran tqb when v(qb)=$&h fall=1 td=260n
  else
    meas tran tq when v(q)=$&h fall=1 td=260n
    meas tran tqb when v(qb)=$&h rise=1 td=260n
  end
  if tck < 0
    let failed = failed + 1
  end
  if tq < 0
    let failed = failed + 1
  end
  if tqb < 0
    let failed = failed + 1
  end
  let td = 1e12*(tq - tck)
  if tqb > tq
    let td = 1e12*(tqb - tck)
  end
  if td > tdec_ps
    let tdec_ps = td
  end
  let side = side + 1
end

* CLOCK EDGE
* 10% to 90% of the measured CK rise
let lo10 = 0.2*h
let hi90 = 1.8*h
let t10 = -1
let t90 = -1
meas tran t10 when v(ck)=$&lo10 rise=1 td=260n
meas tran t90 when v(ck)=$&hi90 rise=1 td=260n
if t10 < 0
  let failed = failed + 1
end
if t90 < 0
  let failed = failed + 1
end
let ck_edge_ps = 1e12*(t90 - t10)

if failed > 0
  echo "error: $&failed failed measures or misplaced decisions in the comparator bench"
  quit 1
end

* the straight dither lowers the trip point; dither_mv is positive when it does
let trip_straight_mv = 1e3*(trip[0] + trip[1])/2
let trip_swapped_mv = 1e3*(trip[2] + trip[3])/2
let dither_mv = (trip_swapped_mv - trip_straight_mv)/2
let offset_mv = (trip_swapped_mv + trip_straight_mv)/2
compose gaps values abs(trip[0] - trip[1]) abs(trip[2] - trip[3])
let hysteresis_mv = 1e3*vecmax(gaps)
print dither_mv
print offset_mv
print tdec_ps
print trip_straight_mv
print trip_swapped_mv
print hysteresis_mv
print ck_edge_ps
.endc
.end
