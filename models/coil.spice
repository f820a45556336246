* Lumped coil

.subckt coil a b l=1n q=15

* Set the inductance
L1 a loss {l}

* Set the loss for the given Q at 1.6 GHz
* The resistor stays noisy because the coil's loss counts in the noise figure.
* It is fixed over frequency and temperature, so Q holds only at 1.6 GHz and the DC drop is pessimistic.
R1 loss b {2*3.14159265*1.6e9*l/q}

.ends coil
