* Output match supply impedance through the bond wire
.include $ROOT/netlist/lna.spice

* supply through the bond wire, held at its DC level
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vcc 0.1

* output match alone, C2 open and RFOUT on its pad and 50 ohm
Xom c2 rfout vcc 0 output_match
Xpadout rfout 0 cparasitic c=150f
Rload rfout 0 50

* 1 A probe current into VCC, so that v(vcc) is the impedance
Iprobe 0 vcc dc 0 ac 1

.control
set num_threads=1
ac dec 200 0.1e9 10e9
let zmag = abs(v(vcc))
meas ac zvcc_max max zmag
meas ac zvcc_max_hz max_at zmag
let zvcc_max_ohm = zvcc_max
let zvcc_peak_ghz = zvcc_max_hz/1e9
echo "zvcc_max_ohm = $&zvcc_max_ohm"
echo "zvcc_peak_ghz = $&zvcc_peak_ghz"
meas ac zvcc_1p6 find zmag at=1.6e9
echo "zvcc_1p6ghz_ohm = $&zvcc_1p6"
.endc
.end
