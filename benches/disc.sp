lead-lag discriminator: pulse widths, exclusion and the missing edge
* The discriminator alone, with ideal P1, P2, DP1 and ARM. DP1 and ARM rise as
* the delay element's would and fall 30 ns after the reset that the
* discriminator should give. Runs 1 to 4 set the edge spacing s to 50 ns and
* 5 us on each side of lock at t_i = 10 us and measure the second period.
* Runs 5 to 7 swallow a P1 edge (t_d = 2.5 t_i, t_i = 2 us) at P1 duties of
* 10 %, 50 % and 90 %. The first P2 edge of every run comes before any P1 edge.

* KLU and device bypass cut the cost at tt_27 from 17 s to 12 s. With them
* every figure stayed within 0.1 ns of the run without them at all 15 corners.
.option klu bypass=1
.param ti=10u duty=0.5 td=9.95u
.param t0={ti+1u} period={td > 2*ti ? 4*ti : 2*ti}
.param armw={max(td,ti)+28n} dpw={max(td,ti)+30n-td}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vp1 P1 0 PULSE(0 {vdd} {t0} 10n 10n {2*ti*duty-10n} {2*ti})
Vp2 P2 0 PULSE(0 {vdd} {t0-ti} 10n 10n {2*ti*duty-10n} {2*ti})
Varm ARM 0 PULSE(0 {vdd} {t0+2n} 1n 1n {armw} {period})
Vdp DP1 0 PULSE(0 {vdd} {t0+td} 1n 1n {dpw} {period})
Xdut VDD VSS P1 P2 DP1 ARM RST LEAD LAG MISS ludel_disc
* Every run starts with the flip-flops clear, masters and slaves. The operating
* point alone may choose any of their states; the latch states of power-up are
* cleared in benches/disc_clear.sp.
.ic v(xdut.q1)=0 v(xdut.q1b)={vdd} v(xdut.q2)=0 v(xdut.q2b)={vdd}
+ v(xdut.qc)=0 v(xdut.qcb)={vdd} v(xdut.f)=0 v(xdut.fb)={vdd}
+ v(xdut.m1)=0 v(xdut.m2)=0 v(xdut.mc)=0 v(xdut.mf)=0

.control
set num_threads=1
shell rm -f disc.dat

* EDGE SPACING
foreach side 1 -1
  foreach spacing 50n 5u
    alterparam ti = 10u
    alterparam duty = 0.5
    let delay = 10u - $side * $spacing
    alterparam td = $&delay
    reset
    tran 100n 52u 0 100n
    let half = v(vdd)[0] / 2
    let first = 11u
    let second = 31u
    * an edge that never comes reads as 0, which the figures refuse
    let lead_r = 0
    let lead_f = 0
    let lag_r = 0
    let lag_f = 0
    meas tran dp1_r when v(dp1)=$&half rise=1 td=$&second
    meas tran p2_r when v(p2)=$&half rise=1 td=$&second
    meas tran lead_r when v(lead)=$&half rise=1 td=$&second
    meas tran lead_f when v(lead)=$&half fall=1 td=$&second
    meas tran lag_r when v(lag)=$&half rise=1 td=$&second
    meas tran lag_f when v(lag)=$&half fall=1 td=$&second
    meas tran rst_r when v(rst)=$&half rise=1 td=$&second
    meas tran rst_f when v(rst)=$&half fall=1 td=$&second
    meas tran early max v(lag) from=0 to=$&first
    let both = (v(lead) gt half) * (v(lag) gt half)
    let overlap = vecmax(both)
    echo "spacing $side $spacing $&dp1_r $&p2_r $&lead_r $&lead_f $&lag_r $&lag_f $&rst_r $&rst_f $&early $&overlap" >> disc.dat
  end
end

* SWALLOWED P1 EDGE
foreach duty 0.1 0.5 0.9
  alterparam ti = 2u
  alterparam duty = $duty
  alterparam td = 5u
  reset
  tran 20n 12u 0 20n
  let half = v(vdd)[0] / 2
  let first = 3u
  let swallowed = 7u
  let arrival = 8u
  let next = 11u
  let miss_r = 0
  let miss_f = 0
  let rst_r = 0
  meas tran p1_r when v(p1)=$&half rise=2 td=$&first
  meas tran dp1_r when v(dp1)=$&half rise=1 td=$&first
  meas tran miss_r when v(miss)=$&half rise=1 td=$&first
  meas tran miss_f when v(miss)=$&half fall=1 td=$&first
  let hold_from = swallowed + 20n
  meas tran miss_min min v(miss) from=$&hold_from to=$&arrival
  let lag_from = 5u + 20n
  meas tran lag_min min v(lag) from=$&lag_from to=$&arrival
  let after = arrival + 100n
  let before = next - 10n
  meas tran miss_after max v(miss) from=$&after to=$&before
  meas tran rst_r when v(rst)=$&half rise=1 td=$&first
  meas tran early max v(lag) from=0 to=$&first
  let both = (v(lead) gt half) * (v(lag) gt half)
  let overlap = vecmax(both)
  echo "swallow $duty $&p1_r $&dp1_r $&miss_r $&miss_f $&miss_min $&lag_min $&miss_after $&rst_r $&early $&overlap" >> disc.dat
end
.endc
.end
