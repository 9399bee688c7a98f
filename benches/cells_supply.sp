supply current of the delay element, discriminator and pump at t_i = 10 us
* The three cells wired as in the loop, with V_D held by a bench source in
* place of Cb. Each cell's VDD pin has a source of its own, so each current is
* read alone, and the 50 nA into IBIAS comes from a fourth. V_D is set for a
* Q4 current of 18 nA, so t_d lies near t_i and the discriminator gives a short
* LEAD or LAG pulse every period, as near lock. The element autozeroes for
* 50 us before the first P1 edge; periods 1 and 2 settle, 3 and 4 are measured.

* At a maximum step of t_i/200, trapezoidal integration at the default trtol
* of 7 lost DP1 or RST in some periods, and gear lost RST. trtol=1 keeps the
* steps short on the edges, and the currents then agree with a 1 ns step
* within 0.2 %. On the redrawn cells 100 ns lost a reset at sf_m40 and 200 ns
* lost DP1 edges at eight corners, so the step stays at 50 ns.
* KLU and device bypass cut the cost at tt_27 by a quarter, and every figure
* stayed within 0.1 % of the run without them at all 15 corners.
.option trtol=1 klu bypass=1
.param ti=10u t0=50u
Vdel VDEL 0 {vdd}
Vdisc VDISC 0 {vdd}
Vpump VPUMP 0 {vdd}
Vbias VBIAS 0 {vdd}
Ibias VBIAS IBIAS 50n
Vss VSS 0 0
Vp1 P1 0 PULSE(0 {vdd} {t0} 10n 10n {ti-10n} {2*ti})
Vp2 P2 0 PULSE(0 {vdd} {t0+ti} 10n 10n {ti-10n} {2*ti})
Vvd VD 0 1.0
* Q4 into the pump
Viq IQ4 IQ4P 0
Xel VDEL VSS P1 RST VD IBIAS IQ4 DP1 ARM MISS ludel_delay
Xdisc VDISC VSS P2 DP1 ARM RST LEAD LAG ludel_disc
Xpump VPUMP VSS IQ4P VD LEAD LAG MISS IBIAS ludel_pump
* element idle with its flag clear, discriminator clear
.ic v(arm)=0 v(xel.qb)={vdd} v(miss)=0 v(xel.missb)={vdd} v(xel.mf)=0
+ v(xdisc.q2)=0 v(xdisc.q2b)={vdd} v(xdisc.m2)=0

.control
set num_threads=1
shell rm -f cells_supply.dat

* V_D FOR 18 nA
* Under signoff's HSPICE compatibility a point of this sweep takes about 60
* Newton iterations, so the step is 10 mV; it places I_Q4 within 1 %.
dc Vvd 0.6 1.5 0.01
let iq4 = i(viq)
meas dc vd_10u when iq4=18n
set vd = $&vd_10u
alter vvd dc = $vd

* FOUR PERIODS
tran 50n 130u 0 50n
let half = v(vdel)[0] / 2
let count = length(time)
let dp1_up = v(dp1) gt half
let rst_up = v(rst) gt half
let dp1_rises = (dp1_up[1,count-1] - dp1_up[0,count-2]) gt 0
let rst_rises = (rst_up[1,count-1] - rst_up[0,count-2]) gt 0
* period N starts with P1's edge at t0 + 2 (N - 1) t_i
foreach period 3 4
  let from = 50u + (2 * $period - 2) * 10u
  let to = from + 20u
  let window = (time[1,count-1] gt from) * (time[1,count-1] le to)
  let dp1_edges = mean(dp1_rises * window) * (count - 1)
  let rst_edges = mean(rst_rises * window) * (count - 1)
  * an edge that does not come reads as 0, and the period then fails in post
  let dp1_r = 0
  meas tran dp1_r when v(dp1)=$&half rise=1 td=$&from
  let td = dp1_r - from
  meas tran iq4_avg avg i(viq) from=$&from to=$&to
  meas tran del_avg avg i(vdel) from=$&from to=$&to
  meas tran disc_avg avg i(vdisc) from=$&from to=$&to
  meas tran pump_avg avg i(vpump) from=$&from to=$&to
  meas tran bias_avg avg i(vbias) from=$&from to=$&to
  let idel = -del_avg
  let idisc = -disc_avg
  let ipump = -pump_avg
  let ibias = -bias_avg
  echo "period $period vd $vd dp1 $&dp1_edges rst $&rst_edges td $&td iq4 $&iq4_avg delay $&idel disc $&idisc pump $&ipump bias $&ibias" >> cells_supply.dat
end
.endc
.end
