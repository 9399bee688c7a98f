lead-lag discriminator: pulse widths, exclusion and the missing edge
* Runs 1 to 4 drive the discriminator alone with ideal P2, DP1 and ARM. DP1 and
* ARM rise as the delay element's would and fall 30 ns after the reset that the
* discriminator should give. They set the edge spacing s to 50 ns and 5 us on
* each side of lock at t_i = 10 us and measure the second period.
* Runs 5 to 7 swallow a P1 edge (t_d = 2.5 t_i, t_i = 2 us) at P1 duties of
* 10 %, 50 % and 90 %. The missing-edge flag lives in the delay element, so
* these runs drive a second group, the element under a discriminator of its
* own, with V_D set for t_d near 2.5 t_i. Each group holds its sources low
* while the other one runs. The first P2 edge of every run comes before any
* P1 edge.

* KLU and device bypass cut the cost at tt_27 from 26 s to 20 s. With them
* every edge interval stayed within 0.1 ns of the run without them at all 15
* corners, and those of the spacing runs within 0.2 ns of a run at a maximum
* step of 1 ns at tt_85, ss_27 and ff_m40.
.option klu bypass=1
.param ti=10u duty=0.5 td=9.95u swallow=0
.param t0={ti+1u} period={td > 2*ti ? 4*ti : 2*ti}
.param armw={max(td,ti)+28n} dpw={max(td,ti)+30n-td}
.param spacing_on={1-swallow}
Vdd VDD 0 {vdd}
Vss VSS 0 0

* DISCRIMINATOR ALONE
Vp2 P2 0 PULSE(0 {vdd*spacing_on} {t0-ti} 10n 10n {2*ti*duty-10n} {2*ti})
Varm ARM 0 PULSE(0 {vdd*spacing_on} {t0+2n} 1n 1n {armw} {period})
Vdp DP1 0 PULSE(0 {vdd*spacing_on} {t0+td} 1n 1n {dpw} {period})
Xdut VDD VSS P2 DP1 ARM RST LEAD LAG ludel_disc

* ELEMENT UNDER A DISCRIMINATOR
Vp1s P1_SWALLOW 0 PULSE(0 {vdd*swallow} {t0} 10n 10n {2*ti*duty-10n} {2*ti})
Vp2s P2_SWALLOW 0 PULSE(0 {vdd*swallow} {t0-ti} 10n 10n {2*ti*duty-10n} {2*ti})
Vvd VD 0 1.0
Ibias VDD IBIAS 50n
Viq IQ4 0 0.5
Xelement VDD VSS P1_SWALLOW RST_SWALLOW VD IBIAS IQ4 DP1_SWALLOW ARM_SWALLOW MISS_SWALLOW ludel_delay
Xswallow VDD VSS P2_SWALLOW DP1_SWALLOW ARM_SWALLOW RST_SWALLOW LEAD_SWALLOW LAG_SWALLOW ludel_disc

* Every run starts with the flip-flops clear, masters and slaves, and the
* element idle. The operating point alone may choose any of their states; the
* latch states of power-up are cleared in benches/disc_clear.sp.
.ic v(xdut.q2)=0 v(xdut.q2b)={vdd} v(xdut.m2)=0
+ v(arm_swallow)=0 v(xelement.qb)={vdd} v(miss_swallow)=0 v(xelement.missb)={vdd} v(xelement.mf)=0
+ v(xswallow.q2)=0 v(xswallow.q2b)={vdd} v(xswallow.m2)=0

.control
set num_threads=1
shell rm -f disc.dat

* V_D FOR t_d NEAR 2.5 t_i
* kd Ca Vdd / 5 us with Ca = 100 fF and kd = 1.14, the element's at this
* current at tt_27; t_d then lies between 2.1 t_i and 2.9 t_i at every corner.
* A point of the sweep costs about 14 ms with both groups, so a sweep at
* 10 mV finds V_D (0.81 V to 1.17 V over the corners) and one at 2 mV about
* it places it.
dc Vvd 0.6 1.5 0.01
let iq4 = i(viq)
meas dc vd_coarse when iq4=41n
let from = vd_coarse - 0.01
let to = vd_coarse + 0.01
dc Vvd $&from $&to 0.002
let iq4 = i(viq)
meas dc vd_swallow when iq4=41n
set vd = $&vd_swallow

* EDGE SPACING
foreach side 1 -1
  foreach spacing 50n 5u
    alterparam swallow = 0
    alterparam ti = 10u
    alterparam duty = 0.5
    let delay = 10u - $side * $spacing
    alterparam td = $&delay
    reset
    alter vvd dc = $vd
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
* P1 rises at 3, 7 and 11 us and P2 at 1, 5 and 9 us. The edge at 7 us comes
* while the element still charges, so it is swallowed, and DP1 follows near
* 8 us.
foreach duty 0.1 0.5 0.9
  alterparam swallow = 1
  alterparam ti = 2u
  alterparam duty = $duty
  alterparam td = 5u
  reset
  alter vvd dc = $vd
  * At 20 ns the step spanned the short DP1 pulse, which then went unmeasured.
  * At 5 ns every edge interval lay within 0.02 ns of a 0.5 ns run at all 15
  * corners, and t_d within 45 ns.
  tran 5n 12u 0 5n
  let half = v(vdd)[0] / 2
  let first = 3u
  let next = 11u
  let miss_r = 0
  let miss_f = 0
  let rst_r = 0
  meas tran p1_r when v(p1_swallow)=$&half rise=2 td=$&first
  meas tran p2_r when v(p2_swallow)=$&half rise=1 td=$&first
  meas tran dp1_r when v(dp1_swallow)=$&half rise=1 td=$&first
  meas tran miss_r when v(miss_swallow)=$&half rise=1 td=$&first
  meas tran miss_f when v(miss_swallow)=$&half fall=1 td=$&first
  * each hold ends as DP1 starts to rise, at a tenth of VDD
  let low = v(vdd)[0] / 10
  meas tran dp1_start when v(dp1_swallow)=$&low rise=1 td=$&first
  let hold_from = p1_r + 20n
  let hold_to = dp1_start
  meas tran miss_min min v(miss_swallow) from=$&hold_from to=$&hold_to
  let lag_from = p2_r + 20n
  meas tran lag_min min v(lag_swallow) from=$&lag_from to=$&hold_to
  let after = dp1_r + 100n
  let before = next - 10n
  meas tran miss_after max v(miss_swallow) from=$&after to=$&before
  meas tran rst_r when v(rst_swallow)=$&half rise=1 td=$&first
  meas tran early max v(lag_swallow) from=0 to=$&first
  let both = (v(lead_swallow) gt half) * (v(lag_swallow) gt half)
  let overlap = vecmax(both)
  echo "swallow $duty $&p1_r $&dp1_r $&miss_r $&miss_f $&miss_min $&lag_min $&miss_after $&rst_r $&early $&overlap" >> disc.dat
end
.endc
.end
