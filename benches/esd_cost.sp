* LNA pad protection cost, S11 at every code and noise figure
.include $ROOT/netlist/lna.spice

.param level1=0 level2=0 level3=0

* unit controls in three groups (U1, U2 and U3, U4 to U7), shared by both circuits
Vg1 group1 0 {level1*vdd_logic}
Vg2 group2 0 {level2*vdd_logic}
Vg3 group3 0 {level3*vdd_logic}

* whole amplifier, with rf_esd at both pads
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vcc 0.1
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 0.5p
Vdd vdd_drive 0 {vdd_logic}
Rdd vdd_drive vdd 1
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

* the same parts and values as the lna cell, without rf_esd
Vsupb vsupb 0 {vdd}
Lbondb vsupb vbondb 1n
Rbondb vbondb vccb 0.1
Venb en_driveb 0 {vdd}
Renb en_driveb enb 1k
Irefb 0 irefb 100u
Rrefb irefb 0 1meg
Crefb irefb 0 0.5p
Vddb vdd_driveb 0 {vdd_logic}
Rddb vdd_driveb vddb 1
Ru1b group1 u1b 1k
Ru2b group2 u2b 1k
Ru3b group2 u3b 1k
Ru4b group3 u4b 1k
Ru5b group3 u5b 1k
Ru6b group3 u6b 1k
Ru7b group3 u7b 1k
Vsb vsb 0 dc 0 ac 1
Rsb vsb rfinb 50 noisy=0
Xpadb rfinb 0 cparasitic c=150f
Xlbb rfinb inb coil l={lna_lb}
Xcoreb inb e1b c2b dumpb enb irefb vccb 0 vddb u1b u2b u3b u4b u5b u6b u7b lna_core
Xleb e1b 0 coil l={lna_le}
Xldb vccb dumpb coil l={lna_ld}
Xloadb c2b rfoutb vccb 0 load
Xpadoutb rfoutb 0 cparasitic c=150f
Rloadb rfoutb 0 50 noisy=0

.control
set num_threads=1

* define every vector before the first analysis, so that it lives in the
* const plot, which the later plots still see
let kt0 = 1.380649e-23*290
let nf_with = 0
let nf_without = 0
let nf_cost = 0
let s11_with = 0
let s11_without = 0
let s11_cost = 0
let code = 0

* noise figure at code 0, each circuit from its own source
noise v(rfout) Vs lin 1 1.6e9 1.6e9 1
let nf_with = 10*log10(1 + inoise_spectrum^2/(4*kt0*50))
noise v(rfoutb) Vsb lin 1 1.6e9 1.6e9 1
let nf_without = 10*log10(1 + inoise_spectrum^2/(4*kt0*50))
let nf_cost = nf_with - nf_without
echo "nf_db = $&nf_with"
echo "nf_without_esd_db = $&nf_without"
echo "esd_nf_cost_db = $&nf_cost"

* S11 at every code, from both sources at once
* Each value printed as esd_s11_cost_db is judged, one a code.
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
  set name = "$&code"
  ac lin 1 1.6e9 1.6e9
  let s11_with = db(2*v(rfin) - 1)
  let s11_without = db(2*v(rfinb) - 1)
  let s11_cost = s11_with - s11_without
  echo "s11_code{$name}_db = $&s11_with"
  echo "s11_code{$name}_without_esd_db = $&s11_without"
  echo "esd_s11_cost_db = $&s11_cost"
  let code = code + 1
end
.endc
.end
