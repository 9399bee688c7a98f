delay law of ludel_delay: t_d against the replica current at three forced V_D
* V_D is set at each corner for a Q4 current of 180 nA, 1.8 nA and 180 pA, which
* gives t_d near 1 us, 100 us and 1 ms with Ca = 100 fF. P1 is high for 10 % of
* the period, so DP1 fires long after P1 has fallen. A last run at 100 us holds
* P1 high for 90 % of the period, past RST, and counts the DP1 edges.

.param tt=1u duty=0.1
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vvd VD 0 1.0
Ibias VDD IBIAS 50n
Viq IQ4 0 0.5
Vp1 P1 0 PULSE(0 {vdd} 2u 10n 10n {2*duty*tt} {2*tt})
* a reset after power-up, then one 1.3 t_d after the first P1 edge, as the
* discriminator would give; none follows the second edge, whose DP1 comes as
* late as 1.29 t_d after it (ss_m40, 1 us), and the run ends 1.59 t_d after it
Vr0 R0 0 PULSE(0 {vdd} 0.5u 10n 10n 20n 1)
Vr1 R1 0 PULSE(0 {vdd} {2u+1.3*tt} 10n 10n 20n 1)
Brst RST 0 V=max(v(R0), v(R1))
Xdut VDD VSS P1 RST VD IBIAS IQ4 DP1 ARM MISS ludel_delay

.control
set num_threads=1
set wr_singlescale
shell rm -f delay_law.dat

* V_D FOR EACH TARGET CURRENT
dc Vvd 0.3 1.7 0.002
let iq4 = i(viq)
meas dc vd_1u when iq4=180n
meas dc vd_100u when iq4=1.8n
meas dc vd_1m when iq4=180p
set vd_1u = $&vd_1u
set vd_100u = $&vd_100u
set vd_1m = $&vd_1m

* ONE TRANSIENT PER POINT
foreach point 1u 100u 1m
  if $point = 1u
    set vd = $vd_1u
  end
  if $point = 100u
    set vd = $vd_100u
  end
  if $point = 1m
    set vd = $vd_1m
  end
  alterparam tt = $point
  reset
  alter vvd dc = $vd
  let target = $point
  let step = target/200
  let stop = 2u + 3.59*target
  tran $&step $&stop 0 $&step
  * vectors made before a run stay in the old plot, so the window is set here
  let target = $point
  let window = 2u + 1.9*target
  meas tran supply find v(vdd) at=1u
  let half = supply/2
  meas tran p1_rise when v(p1)=$&half rise=1 td=$&window
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&window
  meas tran dp1_rise when v(dp1)=$&half rise=1 td=$&window
  meas tran iq4_mean avg i(viq) from=$&p1_rise to=$&dp1_rise
  echo "point $point vdd $&supply vd $vd p1_rise $&p1_rise p1_fall $&p1_fall dp1_rise $&dp1_rise iq4 $&iq4_mean" >> delay_law.dat
end

* P1 AT 90 % DUTY
* RST comes while P1 is still high, so a latch that is not edge-triggered would
* start again as RST ends, and ARM would rise then instead of at the next P1 edge.
alterparam tt = 100u
alterparam duty = 0.9
reset
alter vvd dc = $vd_100u
let target = 100u
let step = target/200
let stop = 2u + 3.59*target
tran $&step $&stop 0 $&step
meas tran supply find v(vdd) at=1u
let half = supply/2
let high = v(dp1) gt half
let count = length(high)
let rising = high[1,count-1] - high[0,count-2]
let up = rising gt 0
let rises = mean(up) * (count - 1)
meas tran p1_first when v(p1)=$&half rise=1 td=1u
meas tran p1_second when v(p1)=$&half rise=2 td=1u
* an edge that never comes reads as 0, which the figure refuses
let dp1_first = 0
let dp1_second = 0
let arm_first = 0
let arm_second = 0
meas tran dp1_first when v(dp1)=$&half rise=1 td=1u
meas tran dp1_second when v(dp1)=$&half rise=2 td=1u
meas tran arm_first when v(arm)=$&half rise=1 td=1u
meas tran arm_second when v(arm)=$&half rise=2 td=1u
echo "duty90 100u rises $&rises p1_first $&p1_first p1_second $&p1_second dp1_first $&dp1_first dp1_second $&dp1_second arm_first $&arm_first arm_second $&arm_second" >> delay_law.dat
.endc
.end
