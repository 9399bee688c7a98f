charge pump: charge into VD against pulse width, and the off-state current
* V_D is held by a bench source at 0.4 V, 0.9 V and 1.4 V, with 180 nA and then
* 1.8 nA into IQ4. Each direction gets one pulse of each of two widths; the
* charge is read against the baseline just before the pulse, so the off-state
* current does not enter it.

* Trapezoidal integration rang on the switching spikes and moved the charge of
* one pulse by up to 3 fC with the time step; gear gives it back within 0.01 fC.
.option method=gear
.param iq=180n vdv=0.9 width=50n lead=1
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iq VDD IQ4 {iq}
* IBIAS as the delay element makes it: 50 nA into an NMOS diode
Ib VDD IBIAS 50n
Xbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Vvd VD 0 {vdv}
* the idle direction is held at 0 V by a zero amplitude
Vlead LEAD 0 PULSE(0 {vdd*lead} 2u 2n 2n {width} 1)
Vlag LAG 0 PULSE(0 {vdd*(1-lead)} 2u 2n 2n {width} 1)
Vpull PULLIN 0 0
Xdut VDD VSS IQ4 VD LEAD LAG PULLIN IBIAS ludel_pump

.control
set num_threads=1
set wr_singlescale
shell rm -f pump.dat

foreach current 180n 1.8n
  foreach vd 0.4 0.9 1.4
    alterparam iq = $current
    alterparam vdv = $vd
    reset
    * the pulse sources idle at 0 V until 2 us, so the operating point is the off state
    op
    echo "off $current $vd $&i(vvd)" >> pump.dat
    * direction 1 is LEAD, 0 is LAG
    foreach direction 1 0
      if $current = 180n
        set widths = ( 50n 500n )
        set settle = 2u
      else
        set widths = ( 5u 50u )
        set settle = 50u
      end
      foreach width $widths
        alterparam lead = $direction
        alterparam width = $width
        reset
        * the window runs from 10 ns before the pulse to its end plus the
        * settling time of the mirror nodes; vectors made before a run are not
        * seen after it, so the window is worked out again afterwards
        let stop = 2u + $width + $settle
        let step = min($width / 50, 100n)
        tran $&step $&stop 0 $&step
        let stop = 2u + $width + $settle
        meas tran base avg i(vvd) from=0.5u to=1.99u
        meas tran total integ i(vvd) from=1.99u to=$&stop
        let charge = total - base * (stop - 1.99u)
        echo "pulse $current $vd $direction $width $&charge" >> pump.dat
      end
    end
  end
end
.endc
.end
