* vn_phasegen start-up: reset released from every counter state

* SUPPLIES AND CLOCK
Vsup vsup 0 {vddd}
Rsup vsup vddd 1
Rgnd vss 0 1
* 50 Ohm into 10 pF of pad and wiring gives 1.1 ns (10-90%) edges. Linear
* 1 ns ramps straight into the flops stalled the gear integrator at mid-ramp
* (timestep too small at VDDD) at random edges and corners
Vclk clk0 0 pulse(0 {vddd} 10n 0.2n 0.2n 62.3n 125n)
Rclk clk0 clk 50
Cclk clk vss 10p

* RESET SCHEDULE
* The counter runs freely and RSTN is asserted 20 ns into a slot of counter
* state 0, 1, 2, 3 in turn, then released 0.15 ns after the next CLK edge, in
* mid-slot, or 0.4 ns before the next CLK edge (12 cases). The state actually
* met at each assertion is read back below.
Vrst rstn0 0 pwl(0n 0 70n 0 70.2n {vddd} 780.5n {vddd} 780.7n 0 885.65n 0 885.85n {vddd}
+ 2280.5n {vddd} 2280.7n 0 2385.65n 0 2385.85n {vddd} 3905.5n {vddd} 3905.7n 0
+ 4010.65n 0 4010.85n {vddd} 5655.5n {vddd} 5655.7n 0 5760.65n 0 5760.85n {vddd}
+ 7030.5n {vddd} 7030.7n 0 7073n 0 7073.2n {vddd} 8405.5n {vddd} 8405.7n 0 8448n 0
+ 8448.2n {vddd} 9905.5n {vddd} 9905.7n 0 9948n 0 9948.2n {vddd} 11530.5n {vddd}
+ 11530.7n 0 11573n 0 11573.2n {vddd} 12780.5n {vddd} 12780.7n 0 12885.1n 0
+ 12885.3n {vddd} 14155.5n {vddd} 14155.7n 0 14260.1n 0 14260.3n {vddd} 15655.5n {vddd}
+ 15655.7n 0 15760.1n 0 15760.3n {vddd} 17280.5n {vddd} 17280.7n 0 17385.1n 0
+ 17385.3n {vddd})
Rrst rstn0 rstn 50

* PHASE GENERATOR AND ITS LOADS
X1 vddd vss clk rstn ph1 ph1e ph2 ph2e cka ckb pola polb rst vn_phasegen
Xl1 ph1 vss cparasitic c=250f $ switch gates of both paths and wire
Xl2 ph1e vss cparasitic c=250f
Xl3 ph2 vss cparasitic c=250f
Xl4 ph2e vss cparasitic c=250f
Xl5 cka vss cparasitic c=35f $ comparator clock input and wire
Xl6 ckb vss cparasitic c=35f
Xl7 pola vss cparasitic c=30f $ chopper select logic
Xl8 polb vss cparasitic c=30f
Xl9 rst vss cparasitic c=40f $ integrator reset switches

.control
set num_threads=1
save v(vsup) v(clk) v(ph1) v(ph1e) v(ph2) v(ph2e) v(cka) v(ckb) v(pola) v(polb) v(rst) i(vsup)
tran 1n 18.54u
let h = v(vsup)[0]/2
let tclk = 125e-9
let tedge = 10.5e-9
compose assert values 7.805000e-7 2.280500e-6 3.905500e-6 5.655500e-6 7.030500e-6 8.405500e-6 9.905500e-6 1.153050e-5 1.278050e-5 1.415550e-5 1.565550e-5 1.728050e-5
compose release values 8.856500e-7 2.385650e-6 4.010650e-6 5.760650e-6 7.073000e-6 8.448000e-6 9.948000e-6 1.157300e-5 1.288510e-5 1.426010e-5 1.576010e-5 1.738510e-5
compose pola_slot values 1 0 0 1
compose polb_slot values 1 1 0 0
compose seen values 0 0 0 0

* SLOT ORDER
let order_errors = 0
let gap_min_ns = 1e3
let gap_max_ns = 0
let ck_to_phe_ns = 0
let ck_to_ck_ns = 0
let ck_lead_ns = 1e3
let j = 0
while j < length(assert)
  let ta = assert[j] - 2e-9
  meas tran at_ph1 find v(ph1) at=$&ta
  meas tran at_polb find v(polb) at=$&ta
  let state = 2*(at_polb lt h) + (at_ph1 lt h)
  let seen[state] = 1

  * first slot out of reset
  let tr = release[j]
  meas tran t_run when v(rst)=$&h fall=1 td=$&tr
  let first = floor((t_run - tedge)/tclk)
  let latency = first - ceil((tr - tedge)/tclk)
  if latency lt 1
    let order_errors = order_errors + 1
  end
  if latency gt 2
    let order_errors = order_errors + 1
  end

  * eight slots: A+, B+, A-, B-, ...
  let i = 0
  while i < 8
    let c = i - 4*floor(i/4)
    let odd = c - 2*floor(c/2)
    let tm = tedge + (first + i)*tclk + 62.5e-9
    meas tran m_ph1 find v(ph1) at=$&tm
    meas tran m_ph1e find v(ph1e) at=$&tm
    meas tran m_ph2 find v(ph2) at=$&tm
    meas tran m_ph2e find v(ph2e) at=$&tm
    meas tran m_cka find v(cka) at=$&tm
    meas tran m_ckb find v(ckb) at=$&tm
    meas tran m_pola find v(pola) at=$&tm
    meas tran m_polb find v(polb) at=$&tm
    meas tran m_rst find v(rst) at=$&tm
    let wrong = ((m_ph1 gt h) eq odd) + ((m_ph1e gt h) eq odd) + ((m_ph2 gt h) ne odd)
    let wrong = wrong + ((m_ph2e gt h) ne odd) + ((m_cka gt h) ne odd) + ((m_ckb gt h) eq odd)
    let wrong = wrong + ((m_pola gt h) ne pola_slot[c]) + ((m_polb gt h) ne polb_slot[c])
    let wrong = wrong + (m_rst gt h)
    if wrong gt 0
      let order_errors = order_errors + 1
    end
    let i = i + 1
  end

  * edge order at the first two slot changes
  let k = 1
  while k < 3
    let tw = tedge + (first + k)*tclk - 2e-9
    meas tran te when v(clk)=$&h rise=1 td=$&tw
    if k = 1
      meas tran t_ck when v(cka)=$&h rise=1 td=$&tw
      meas tran t_ef when v(ph1e)=$&h fall=1 td=$&tw
      meas tran t_lf when v(ph1)=$&h fall=1 td=$&tw
      meas tran t_er when v(ph2e)=$&h rise=1 td=$&tw
      meas tran t_lr when v(ph2)=$&h rise=1 td=$&tw
    else
      meas tran t_ck when v(ckb)=$&h rise=1 td=$&tw
      meas tran t_ef when v(ph2e)=$&h fall=1 td=$&tw
      meas tran t_lf when v(ph2)=$&h fall=1 td=$&tw
      meas tran t_er when v(ph1e)=$&h rise=1 td=$&tw
      meas tran t_lr when v(ph1)=$&h rise=1 td=$&tw
    end
    let g1 = 1e9*(t_lf - t_ef)
    let g2 = 1e9*(t_er - t_lf)
    let g3 = 1e9*(t_lr - t_er)
    let t_fall = 1e9*(t_ef - te)
    let t_clock = 1e9*(t_ck - te)
    let t_lead = 1e9*(t_ef - t_ck)
    compose gaps values $&g1 $&g2 $&g3
    if vecmin(gaps) lt gap_min_ns
      let gap_min_ns = vecmin(gaps)
    end
    if vecmax(gaps) gt gap_max_ns
      let gap_max_ns = vecmax(gaps)
    end
    if t_fall gt ck_to_phe_ns
      let ck_to_phe_ns = t_fall
    end
    if t_clock gt ck_to_ck_ns
      let ck_to_ck_ns = t_clock
    end
    if t_lead lt ck_lead_ns
      let ck_lead_ns = t_lead
    end
    let k = k + 1
  end
  let j = j + 1
end

* NON-OVERLAP OVER THE WHOLE RUN
* Each start of a span where two phases of opposite slots are both above VDDD/2
let n = length(time)
let high1e = v(ph1e) gt h
let high1 = v(ph1) gt h
let high2e = v(ph2e) gt h
let high2 = v(ph2) gt h
let both = (high1e and high2e) + (high1 and high2) + (high1e and high2) + (high1 and high2e)
let starts = (both[1,n-1] gt 0) and (both[0,n-2] eq 0)
let overlaps = nint(mean(starts)*(n-1))
let order_errors = order_errors + overlaps

* SUPPLY
* Average over the last eight free-running slots
meas tran idd avg i(vsup) from=17.5105u to=18.5105u
let idd_ua = -1e6*idd
let states_seen = seen[0] + seen[1] + seen[2] + seen[3]
let cases = length(assert)

print order_errors
print overlaps
print states_seen
print cases
print gap_min_ns
print gap_max_ns
print ck_to_phe_ns
print ck_to_ck_ns
print ck_lead_ns
print idd_ua
.endc
.end
