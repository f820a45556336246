* RF pad protection capacitance at the pad

* hold the pad at the 0 V that the 50 ohm ports give RFIN and RFOUT
Vpad pad 0 dc 0 ac 1
Vsup vcc 0 {vdd}
Xesd pad vcc 0 rf_esd

.control
set num_threads=1

* read the admittance at 1.6 GHz as the current into the cell over the 1 V drive
ac lin 1 1.6e9 1.6e9
let admittance = -i(vpad)
let capacitance_ff = imag(admittance)/(2*pi*1.6e9)*1e15
let conductance_us = real(admittance)*1e6
echo "pad_cap_ff = $&capacitance_ff"
echo "pad_conductance_us = $&conductance_us"
.endc
.end
