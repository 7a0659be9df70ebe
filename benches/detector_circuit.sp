* detectors and comparator with their stimulus

* supply, reference and bias block
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 50u
Xbias vdd 0 ibias ib_balun ib_sum ibi ibq ibc ib_int bias

* receiving diodes of the other blocks
Vbalun ib_balun 0 0.6
Vsum ib_sum 0 0.6
Vint ib_int 0 0.6

* Drive both sides from a voltage source through 120 ohm. The Q tone lags by 90 degrees,
* and its level is set in dB against I by dbfix plus the search node trial. The deck gives
* the I amplitude ampi and dbfix.
Bampq ampq 0 v=v(ampi)*pow(10, (v(dbfix)+v(trial))/20)
Vcmi cmi 0 {vdd-0.3}
Vcmq cmq 0 {vdd-0.4}
Bip sip cmi v=v(ampi)*sin(2*pi*2.45e9*time)
Bin sin cmi v=-v(ampi)*sin(2*pi*2.45e9*time)
Bqp sqp cmq v=-v(ampq)*cos(2*pi*2.45e9*time)
Bqn sqn cmq v=v(ampq)*cos(2*pi*2.45e9*time)
Rip sip bp 120
Rin sin bn 120
Rqp sqp qp 120
Rqn sqn qn 120

* clock with 100 ps edges, falling at 65 ns and every 100 ns after
* The deck gives the enable source ens.
Vclk clks 0 pulse(0 {vdd} 15n 100p 100p 49.9n 100n)
Rclk clks clk 50
Ren ens en 50

* detectors and comparator
Xdeti bp bn vdet outi vdd 0 ibi en peakdet
Xdetq qp qn vdet outq vdd 0 ibq en peakdet
Xcmp outi outq clk en out clk_cal vdet vdd 0 ibc comparator
Cout out 0 10f
Ccal clk_cal 0 10f

* Step the Q level by half the last step after each read, as the binary search does. The
* first step of 0.4 dB follows the falling edge at the deck's parameter search, and every
* window follows a falling edge, while out holds the last decision.
Vwin win 0 pulse(0 1 {search+8e-9} 0.2n 0.2n 2n 100n)
Bstep 0 trial i=v(win)*(v(out) > v(vdd)/2 ? 1 : -1)*0.4*pow(0.5, floor((time-{search-5e-9})/100n))*1p/2.2n
Ctrial trial 0 1p
Rtrial trial 0 1T
