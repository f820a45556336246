* LNA noise figure of each gain code at 1.6 GHz
.include $ROOT/netlist/lna.spice

.param level1=0 level2=0 level3=0

* noiseless 50 ohm source and load, so that the figure is the amplifier's
* own; 4 k 290 K R of the source is added below
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vcc 0.1
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 0.5p

* logic supply and the unit controls in three groups (U1, U2 and U3, U4 to U7)
Vdd vdd_drive 0 {vdd_logic}
Rdd vdd_drive vdd 1
Vg1 group1 0 {level1*vdd_logic}
Vg2 group2 0 {level2*vdd_logic}
Vg3 group3 0 {level3*vdd_logic}
Ru1 group1 u1 1k
Ru2 group2 u2 1k
Ru3 group2 u3 1k
Ru4 group3 u4 1k
Ru5 group3 u5 1k
Ru6 group3 u6 1k
Ru7 group3 u7 1k

Vs vs 0 dc 0 ac 1
Rs vs rfin 50 noisy=0
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Xpadout rfout 0 cparasitic c=150f
Rload rfout 0 50 noisy=0

.control
set num_threads=1
let kt0 = 1.380649e-23*290
let vn = 0

* step through the codes; a one-point noise run leaves its spectrum in the current plot
let code = 0
repeat 4
  if code = 1
    alterparam level3=1
  end
  if code = 2
    alterparam level2=1
  end
  if code = 3
    alterparam level1=1
  end
  reset
  noise v(rfout) Vs lin 1 1.6e9 1.6e9 1
  let vn = inoise_spectrum
  let nf_db = 10*log10(1 + vn^2/(4*kt0*50))
  set name = "$&code"
  echo "nf_code{$name}_db = $&nf_db"
  let code = code + 1
end
.endc
.end
