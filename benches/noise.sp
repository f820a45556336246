* LNA noise figure and input-stage noise parameters at 1.6 GHz
.include $ROOT/netlist/lna.spice

.param code=0

* whole amplifier: noiseless 50 ohm source and load, so that the figure is
* the amplifier's own; 4 k 290 K R of the source is added below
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
* unit controls of the gain code in three groups (U1, U2 and U3, U4 to U7)
Vg1 group1 0 {code >= 3 ? vdd_logic : 0}
Vg2 group2 0 {code >= 2 ? vdd_logic : 0}
Vg3 group3 0 {code >= 1 ? vdd_logic : 0}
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

* input stage alone, the core with Le and the load, driven at IN
* from a noiseless source Rsn + j w Lsn that the loop below steps; it stays
* at code 0 whatever the code of the whole amplifier
Vsupn vsupn 0 {vdd}
Lbondn vsupn vbondn 1n
Rbondn vbondn vccn 0.1
Venn en_driven 0 {vdd}
Renn en_driven enn 1k
Irefn 0 irefn 100u
Rrefn irefn 0 1meg
Crefn irefn 0 0.5p
Vddn vdd_driven 0 {vdd_logic}
Rddn vdd_driven vddn 1
Vcoden code_lown 0 0
Ru1n code_lown u1n 1k
Ru2n code_lown u2n 1k
Ru3n code_lown u3n 1k
Ru4n code_lown u4n 1k
Ru5n code_lown u5n 1k
Ru6n code_lown u6n 1k
Ru7n code_lown u7n 1k
Vsn vsn 0 dc 0 ac 1
Rsn vsn xn 50 noisy=0
Lsn xn inn 1n
Xcoren inn e1n c2n dumpn enn irefn vccn 0 vddn u1n u2n u3n u4n u5n u6n u7n lna_core
Xlen e1n 0 coil l={lna_le}
Xldn vccn dumpn coil l={lna_ld}
Xloadn c2n rfoutn vccn 0 load
Xpadn rfoutn 0 cparasitic c=150f
Rloadn rfoutn 0 50 noisy=0

.control
set num_threads=1
* define every vector before the first analysis, so that it lives in the
* const plot, which the plots of later noise runs still see
let kt0 = 1.380649e-23*290
compose rsl values 50 30 80 50 50 100
compose xsl values 80 80 80 40 120 0
let step = 0
let rsrc = 0
let xsrc = 0
let ls = 0
let vnp = 0

* operating point of the input stage alone
* A half that lost its load coil would still give noise parameters, from
* common-base units near saturation, so their headroom is printed with them.
op
let half_vce_q1 = v(xcoren.cx) - v(e1n)
let half_vce_cb = v(c2n) - v(xcoren.cx)
echo "half_vce_q1_v = $&half_vce_q1"
echo "half_vce_cb_v = $&half_vce_cb"

* noise figure at RFIN
* a one-point noise run leaves its spectrum in the current plot
noise v(rfout) Vs lin 1 1.6e9 1.6e9 1
let vn = inoise_spectrum
let nf_db = 10*log10(1 + vn^2/(4*kt0*50))
echo "nf_db = $&nf_db"
print all > noise_contributions.txt

* noise parameters of the input stage at IN, from six source impedances
* around the expected optimum near 50 + j80 ohm
echo "rs xs vn" > noise_fit.dat
repeat 6
  let rsrc = rsl[step]
  let xsrc = xsl[step]
  let ls = xsrc/(2*pi*1.6e9) + 1e-15
  alter Rsn = $&rsrc
  alter Lsn = $&ls
  noise v(rfoutn) Vsn lin 1 1.6e9 1.6e9 1
  let vnp = inoise_spectrum
  echo "$&rsrc $&xsrc $&vnp" >> noise_fit.dat
  let step = step + 1
end
.endc
.end
