* LNA HBT headroom over a supply dip with EN held high
.include $ROOT/netlist/lna.spice

.param vdip=1.2

* supply dips from vdd to vdip for 1 us at 0.2 us with 100 ns edges, and
* reaches each amplifier through its own bond wire
Vsup vsup 0 pwl(0 {vdd} 0.2u {vdd} 0.3u {vdip} 1.3u {vdip} 1.4u {vdd})

* enable held high from a supply that does not dip, through its driver resistance
Ven en_drive 0 {vdd}

* logic supply held, through its series resistance
Vdd vdd_drive 0 {vdd_logic}

* unit controls at code 0 (logic low) and at code 3 (logic high), 1 kohm each
Vlow code_low 0 0
Vhigh code_high 0 {vdd_logic}

* amplifier at code 0
Lbond0 vsup vbond0 1n
Rbond0 vbond0 vcc0 0.1
Ren0 en_drive en0 1k
Rdd0 vdd_drive vdd0 1
Ru10 code_low u10 1k
Ru20 code_low u20 1k
Ru30 code_low u30 1k
Ru40 code_low u40 1k
Ru50 code_low u50 1k
Ru60 code_low u60 1k
Ru70 code_low u70 1k
Iref0 0 iref0 100u
Rref0 iref0 0 1meg
Cref0 iref0 0 0.5p
Rsrc0 rfin0 0 50
Xpad0 rfin0 0 cparasitic c=150f
Xdut0 rfin0 rfout0 en0 iref0 vcc0 0 vdd0 u10 u20 u30 u40 u50 u60 u70 lna
Xpadout0 rfout0 0 cparasitic c=150f
Rload0 rfout0 0 50

* amplifier at code 3
Lbond3 vsup vbond3 1n
Rbond3 vbond3 vcc3 0.1
Ren3 en_drive en3 1k
Rdd3 vdd_drive vdd3 1
Ru13 code_high u13 1k
Ru23 code_high u23 1k
Ru33 code_high u33 1k
Ru43 code_high u43 1k
Ru53 code_high u53 1k
Ru63 code_high u63 1k
Ru73 code_high u73 1k
Iref3 0 iref3 100u
Rref3 iref3 0 1meg
Cref3 iref3 0 0.5p
Rsrc3 rfin3 0 50
Xpad3 rfin3 0 cparasitic c=150f
Xdut3 rfin3 rfout3 en3 iref3 vcc3 0 vdd3 u13 u23 u33 u43 u53 u63 u73 lna
Xpadout3 rfout3 0 cparasitic c=150f
Rload3 rfout3 0 50

.save v(xdut0.xcore.cx) v(xdut0.e1) v(xdut0.c2) v(xdut0.dump) v(iref0) v(xdut0.xcore.bd)
.save v(xdut3.xcore.cx) v(xdut3.e1) v(xdut3.c2) v(xdut3.dump) v(iref3) v(xdut3.xcore.bd)

.control
set num_threads=1
option method=gear

tran 0.5n 2.4u 0 1n

* collector-emitter voltages of each amplifier
foreach code 0 3
  let q1_{$code} = v(xdut{$code}.xcore.cx) - v(xdut{$code}.e1)
  let ql_{$code} = v(xdut{$code}.c2) - v(xdut{$code}.xcore.cx)
  let qdump_{$code} = v(xdut{$code}.dump) - v(xdut{$code}.xcore.cx)
  let ref_{$code} = v(iref{$code})
  let diode_{$code} = v(xdut{$code}.xcore.bd)
end

* largest VCE of each HBT over the dip and the microsecond after it
let peaks = vector(10)
let index = 0
foreach code 0 3
  foreach device q1 ql qdump ref diode
    meas tran {$device}_max_{$code} max {$device}_{$code} from=0.2u to=2.4u
    let peak = {$device}_max_{$code}
    let peaks[index] = peak
    let index = index + 1
    echo "vce_brownout_{$device}_code{$code}_v = $&peak"
  end
end

* The run starts from the operating point, and a failed one silently becomes
* a transient one, so the figure is withheld unless every VCE stands still
* before the dip. It is also withheld while a VCE still moves at the end,
* because a part that has not settled may still overstress a device later.
let steady = 1
foreach code 0 3
  foreach device q1 ql qdump ref diode
    meas tran {$device}_first_{$code} avg {$device}_{$code} from=0 to=0.1u
    meas tran {$device}_second_{$code} avg {$device}_{$code} from=0.1u to=0.2u
    meas tran {$device}_late_{$code} avg {$device}_{$code} from=2.1u to=2.2u
    meas tran {$device}_end_{$code} avg {$device}_{$code} from=2.3u to=2.4u
    let start_moves = abs({$device}_second_{$code} - {$device}_first_{$code}) gt 5m
    let end_moves = abs({$device}_end_{$code} - {$device}_late_{$code}) gt 5m
    let steady = steady & not(start_moves | end_moves)
  end
end
let vce_brownout_max_v = vecmax(peaks)
if steady
  echo "vce_brownout_max_v = $&vce_brownout_max_v"
else
  echo "a VCE moves before the dip or at the end of the run"
end
.endc
.end
