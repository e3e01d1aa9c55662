* Far-end CML driver for the lane benches

* v(data, avss) runs from 0 to 1 V (a bench PWL, see leytra.prbs.pwl). At 1 the open-circuit
* outp sits at avdd and outn 0.4 V below it, as a CML pair with 8 mA steered into 50 ohm loads.
* Into the receiver's 50 ohm terminations to AVDD25 each side then swings 200 mVpp (400 mVppd)
* and the line common mode sits 100 mV below the rail. The line's own 2.5 ohm takes about 2%
* of the swing.

.subckt far_driver data outp outn avdd avss swing=0.4

* open-circuit levels
vswing avdd low dc {swing}
ep emf_p low data avss {swing}
en emf_n avdd data avss {-swing}

* back termination
rp emf_p outp 50
rn emf_n outn 50

* far-end pads
* Ideal 200 fF rather than cap_cmim, because these pads are on the driver's own die and must not
* follow our capacitor corner. The channel model assumes exactly 200 fF here.
cp outp avss 200f
cn outn avss 200f

.ends far_driver
