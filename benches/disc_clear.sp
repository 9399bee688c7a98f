lead-lag discriminator and delay element: clearing from set latch states
* The delay element under the discriminator, t_i = 1 us and V_D set for a Q4
* current of 360 nA (t_d near 0.5 us). Each run starts at full VDD with latch
* states set by .ic, states that a supply ramp cannot be relied on to avoid,
* and runs three P1 periods; the third must be an ordinary LEAD cycle. States:
* 1 element fired (DP1 high), discriminator clear
* 2 element fired, Q2 of the discriminator and the element's MISS set
* 3 element armed with V_I at 0 V, Q2 and RST set
* 4 element idle, MISS and its master MF set
* 5 element armed with V_I at 0 V, Q2 and MISS set
* 6 element idle, the masters M, MF and M2 set and the slaves clear
* Each state runs at P1 duties of 10 %, 50 % and 90 %.

* KLU and device bypass cut the cost at tt_27 from 52 s to 47 s. With them
* at 5 ns every edge interval lay within 0.1 ns or 1 % of a 0.5 ns run at
* tt_27, ff_85, sf_m40 and ss_m40.
.option klu bypass=1
.param ti=1u duty=0.5 t0=0.5u
.param arm=1.8 dp1=1.8 vi=1.5 m=0 mf=0 miss=0 q2=0 m2=0 rst=0
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vp1 P1 0 PULSE(0 {vdd} {t0} 10n 10n {2*ti*duty-10n} {2*ti})
Vp2 P2 0 PULSE(0 {vdd} {t0+ti} 10n 10n {2*ti*duty-10n} {2*ti})
Vvd VD 0 1.0
Ibias VDD IBIAS 50n
Viq IQ4 0 0.5
Xel VDD VSS P1 RST VD IBIAS IQ4 DP1 ARM MISS ludel_delay
Xdisc VDD VSS P2 DP1 ARM RST LEAD LAG ludel_disc
* Each latch is set on both sides. SN starts low, as the discharged node of
* power-up, so a reset set here lasts as long as one set by DP1.
* F, the gate that reads S1, latches through CH, and DP1 follows it through
* two inverters.
.ic v(arm)={arm} v(xel.qb)={vdd-arm} v(xel.f)={dp1} v(dp1)={dp1} v(xel.vi)={vi}
+ v(xel.m)={m} v(xel.mb)={vdd-m} v(xel.mf)={mf} v(xel.mfb)={vdd-mf}
+ v(miss)={miss} v(xel.missb)={vdd-miss}
+ v(xdisc.q2)={q2} v(xdisc.q2b)={vdd-q2} v(xdisc.m2)={m2} v(xdisc.mb2)={vdd-m2}
+ v(rst)={rst} v(xdisc.rstb)={vdd-rst} v(xdisc.sn)=0

.control
set num_threads=1
shell rm -f disc_clear.dat

* V_D FOR 360 nA
* A point of the sweep costs about 13 ms, so a sweep at 10 mV finds V_D (0.70 V
* to 1.04 V over the corners) and one at 2 mV about it places it.
dc Vvd 0.6 1.5 0.01
let iq4 = i(viq)
meas dc vd_coarse when iq4=360n
let from = vd_coarse - 0.01
let to = vd_coarse + 0.01
dc Vvd $&from $&to 0.002
let iq4 = i(viq)
meas dc vd_half when iq4=360n
set vd = $&vd_half
alter vvd dc = $vd

foreach state 1 2 3 4 5 6
  foreach duty 0.1 0.5 0.9
    alterparam duty = $duty
    * element fired, everything else clear
    alterparam arm = 1.8
    alterparam dp1 = 1.8
    alterparam vi = 1.5
    alterparam m = 0
    alterparam mf = 0
    alterparam miss = 0
    alterparam q2 = 0
    alterparam m2 = 0
    alterparam rst = 0
    * Q2 and DP1 high set RST through its gate, so RST is set with them
    if $state = 2
      alterparam q2 = 1.8
      alterparam miss = 1.8
      alterparam rst = 1.8
    end
    if $state = 3
      alterparam dp1 = 0
      alterparam vi = 0
      alterparam q2 = 1.8
      alterparam rst = 1.8
    end
    if $state = 4
      alterparam arm = 0
      alterparam dp1 = 0
      alterparam vi = 0
      alterparam mf = 1.8
      alterparam miss = 1.8
    end
    if $state = 5
      alterparam dp1 = 0
      alterparam vi = 0
      alterparam q2 = 1.8
      alterparam miss = 1.8
    end
    if $state = 6
      alterparam arm = 0
      alterparam dp1 = 0
      alterparam vi = 0
      alterparam m = 1.8
      alterparam mf = 1.8
      alterparam m2 = 1.8
    end
    reset
    alter vvd dc = $vd
    * The maximum step stays at 5 ns. At 10 ns a latch of the discriminator
    * settled the wrong way in one run of 270 (sf_m40, state 6 at 90 % duty),
    * which then gave LAG in the third period, and at 20 ns one run did not
    * clear (ss_27).
    tran 5n 6.45u 0 5n
    * the third period runs from 4.5 us to 6.5 us, with P2 at 5.5 us
    let half = v(vdd)[0] / 2
    let window = (time gt 4.5u) * (time lt 6.44u)
    let count = length(time)
    let dp1_up = (v(dp1) gt half)
    let lead_up = (v(lead) gt half)
    let rst_up = (v(rst) gt half)
    let dp1_edges = mean((dp1_up[1,count-1] - dp1_up[0,count-2] gt 0) * window[1,count-1]) * (count - 1)
    let lead_edges = mean((lead_up[1,count-1] - lead_up[0,count-2] gt 0) * window[1,count-1]) * (count - 1)
    let rst_edges = mean((rst_up[1,count-1] - rst_up[0,count-2] gt 0) * window[1,count-1]) * (count - 1)
    let lag_max = vecmax(v(lag) * window)
    let miss_max = vecmax(v(miss) * window)
    let dp1_r = 0
    let lead_r = 0
    let lead_f = 0
    let rst_r = 0
    meas tran p2_r when v(p2)=$&half rise=1 td=5u
    meas tran dp1_r when v(dp1)=$&half rise=1 td=4.5u
    meas tran lead_r when v(lead)=$&half rise=1 td=4.5u
    meas tran lead_f when v(lead)=$&half fall=1 td=4.5u
    meas tran rst_r when v(rst)=$&half rise=1 td=4.5u
    let both = (v(lead) gt half) * (v(lag) gt half)
    let overlap = vecmax(both)
    echo "clear $state $duty $&dp1_edges $&lead_edges $&rst_edges $&lag_max $&miss_max $&p2_r $&dp1_r $&lead_r $&lead_f $&rst_r $&overlap" >> disc_clear.dat
  end
end
.endc
.end
