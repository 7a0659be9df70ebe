integrator differential offset loop stability
.param b4=1 b3=0 b2=0 b1=0 b0=0 cbreak=1e-18

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ibias 50u
Xbias vdd 0 ibias ib_balun ib_sum ib_deti ib_detq ib_cmp ib_int bias

* receiving diodes of the other blocks
Vbalun ib_balun 0 0.6
Vsum ib_sum 0 0.6
Vdeti ib_deti 0 0.6
Vdetq ib_detq 0 0.6
Vcmp ib_cmp 0 0.6

* balun stand-in at 0.75 vdd, 150 ohm on bp and 75 ohm on bn as its loads
Rbp1 vdd bp 200
Rbp2 bp 0 600
Rbn1 vdd bn 100
Rbn2 bn 0 300

* code bits
V4 d4 0 {b4*vdd}
V3 d3 0 {b3*vdd}
V2 d2 0 {b2*vdd}
V1 d1 0 {b1*vdd}
V0 d0 0 {b0*vdd}
Vhalf half 0 0

* integrator, whose parent cell is in the top level
.include $ROOT/spice/husvec.spice
Xint bp bn qp qn d4 d3 d2 d1 d0 half vdd 0 ib_int integrator

* summer and detector loads, 145 fF and 31 fF
Cqp qp 0 176f
Cqn qn 0 176f

* differential test current
Iqp 0 qp dc 0 ac 0.5
Iqn qn 0 dc 0 ac 0.5

* Huge capacitors ground both pair gates for AC only, which breaks the feedback from each
* output to its gate and keeps the closed-loop operating point.
Cbreakp xint.gate_ip 0 {cbreak}
Cbreakn xint.gate_in 0 {cbreak}

.control
set num_threads=1
foreach code 0 16 31
  * set the code bits
  let c = $code
  let bit4 = floor(c/16)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit0 = c - 2*floor(c/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0

  * run the closed loop
  alterparam cbreak = 1e-18
  reset
  op
  let offset_mv = 1000*(v(qp)-v(qn))
  echo "code $code: output offset $&offset_mv mV"
  ac dec 40 1e3 2e10
  let zcl = v(qp)-v(qn)
  set closed = $curplot

  * run the broken loop
  alterparam cbreak = 1
  reset
  ac dec 40 1e3 2e10
  let zol = v(qp)-v(qn)
  let loop = zol/{$closed}.zcl - 1
  let loop_mag = abs(loop)
  let loop_ph = 180/pi*cph(loop)

  * hand the loop gain to the post-processing
  let frequency_hz = real(frequency)
  echo "loop_frequency $code $&frequency_hz"
  echo "loop_magnitude $code $&loop_mag"
  echo "loop_phase $code $&loop_ph"
end
.endc
.end
