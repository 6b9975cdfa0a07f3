Trim capacitor banks: effective capacitance per code at 60 MHz

.include ../build/netlist/cap_bank1.spice
.include ../build/netlist/cap_bank2.spice
.include ../build/netlist/cap_bank3.spice

.param bit0=0 bit1=0 bit2=0

* TRIM PINS
* The three banks share one code, as in the core.
vt0 trim0s 0 {bit0*vdd}
vt1 trim1s 0 {bit1*vdd}
vt2 trim2s 0 {bit2*vdd}
rt0 trim0s trim0 1k
rt1 trim1s trim1 1k
rt2 trim2s trim2 1k

* BANKS
vd1 d1 0 dc 1 ac 1
vd2 d2 0 dc 1 ac 1
vd3 d3 0 dc 1 ac 1
rd1 d1 n1 1
rd2 d2 n2 1
rd3 d3 n3 1
xb1 n1 trim0 trim1 trim2 0 cap_bank1
xb2 n2 trim0 trim1 trim2 0 cap_bank2
xb3 n3 trim0 trim1 trim2 0 cap_bank3

.control
save v(n1) v(n2) v(n3) i(vd1) i(vd2) i(vd3)
let omega = 2*pi*60e6
set worst = 0

foreach k 0 1 2 3 4 5 6 7
  let b0 = $k - 2*floor($k/2)
  let b1 = floor($k/2) - 2*floor($k/4)
  let b2 = floor($k/4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  ac lin 1 60e6 60e6

  * admittance at each top plate
  let y1 = -i(vd1)/v(n1)
  let y2 = -i(vd2)/v(n2)
  let y3 = -i(vd3)/v(n3)
  let c1 = imag(y1)/omega*1e12
  let c2 = imag(y2)/omega*1e12
  let c3 = imag(y3)/omega*1e12
  echo c1_k{$k}_pf = $&c1
  echo c2_k{$k}_pf = $&c2
  echo c3_k{$k}_pf = $&c3

  * loss angle, worst over the codes with a unit switched in
  let loss = 180/pi*atan(real(y1)/imag(y1))
  let loss = max(loss, 180/pi*atan(real(y2)/imag(y2)))
  let loss = max(loss, 180/pi*atan(real(y3)/imag(y3)))
  let last = $worst
  if $k > 0
    if loss > last
      set worst = "$&loss"
    end
  end
end

echo phase_loss_deg = $worst
.endc
.end
