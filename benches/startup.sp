* vn_phasegen start-up: reset released from every counter state

* SUPPLIES AND CLOCK
Vsup vsup 0 {vddd}
Rsup vsup vddd 1
Rgnd vss 0 1
* The clock of the whole-circuit bench: 0.2 ns steps through 50 Ohm into 2 pF of
* pad, about 0.3 ns edges; CLK crosses VDDD/2 0.18 ns after each step starts
Vclk clk0 0 pulse(0 {vddd} 10n 0.2n 0.2n 62.3n 125n)
Rclk clk0 clk 50
Cclk clk vss 2p

* RESET SCHEDULE
* The counter runs freely and RSTN is asserted 20 ns into a slot of counter
* state 0, 1, 2, 3 in turn, then released 0.15 ns after the next CLK rising
* edge, at the CLK falling edge, or 0.4 ns before the next CLK rising edge
* (12 cases). The state actually met at each assertion is read back below.
Vrst rstn0 0 pwl(0n 0 70n 0 70.2n {vddd} 780.2n {vddd} 780.4n 0 885.35n 0 885.55n {vddd}
+ 2280.2n {vddd} 2280.4n 0 2385.35n 0 2385.55n {vddd} 3905.2n {vddd} 3905.4n 0
+ 4010.35n 0 4010.55n {vddd} 5655.2n {vddd} 5655.4n 0 5760.35n 0 5760.55n {vddd}
+ 7030.2n {vddd} 7030.4n 0 7072.7n 0 7072.9n {vddd} 8405.2n {vddd} 8405.4n 0 8447.7n 0
+ 8447.9n {vddd} 9905.2n {vddd} 9905.4n 0 9947.7n 0 9947.9n {vddd} 11530.2n {vddd}
+ 11530.4n 0 11572.7n 0 11572.9n {vddd} 12780.2n {vddd} 12780.4n 0 12884.8n 0
+ 12885n {vddd} 14155.2n {vddd} 14155.4n 0 14259.8n 0 14260n {vddd} 15655.2n {vddd}
+ 15655.4n 0 15759.8n 0 15760n {vddd} 17280.2n {vddd} 17280.4n 0 17384.8n 0
+ 17385n {vddd})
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
let tedge = 10.2e-9
compose assert values 7.802000e-07 2.280200e-06 3.905200e-06 5.655200e-06 7.030200e-06 8.405200e-06 9.905200e-06 1.153020e-05 1.278020e-05 1.415520e-05 1.565520e-05 1.728020e-05
compose release values 8.853500e-07 2.385350e-06 4.010350e-06 5.760350e-06 7.072700e-06 8.447700e-06 9.947700e-06 1.157270e-05 1.288480e-05 1.425980e-05 1.575980e-05 1.738480e-05
compose pola_slot values 1 0 0 1
compose polb_slot values 1 1 0 0
compose seen values 0 0 0 0

* SLOT ORDER
let order_errors = 0
let gap_min_ns = 1e3
let gap_max_ns = 0
let ck_to_phe_ns = 0
let ck_to_ck_ns = 0
let ck_lag_ns = 1e3
let ck_to_dac_ns = 1e3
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
    let t_lag = 1e9*(t_ck - t_ef)
    let t_dac = 1e9*(t_lr - t_ck)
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
    * the ending path's comparator clock rises once its top plates are open
    if t_lag lt 0.2
      let order_errors = order_errors + 1
    end
    if t_lag lt ck_lag_ns
      let ck_lag_ns = t_lag
    end
    if t_dac lt ck_to_dac_ns
      let ck_to_dac_ns = t_dac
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
meas tran idd avg i(vsup) from=17.5102u to=18.5102u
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
print ck_lag_ns
print ck_to_dac_ns
print idd_ua
.endc
.end
