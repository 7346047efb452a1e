* MEMS accelerometer bench model

* Plates of 1 pF + dC (mass to stp) and 1 pF - dC (mass to stn), and 1 pF of
* stator parasitic each, less split on stn and more on stp. The voltage on dcff
* is dC in fF.
.subckt mems_sensor mass stp stn dcff vss split=0

* fixed plates
cplatep mass stp 1p
cplaten mass stn 1p

* moving part of the plates
* The charge dC*V is set on a 1 pF capacitor as a voltage, and the current
* that capacitor takes is copied into the plate. A dC that changes during a
* run then moves charge as a real plate would, and the charge is integrated
* under the simulator's error control. A B source with ddt() lost 1.5 % of
* the charge at 20 ns steps.
bchargep chargep vss v = 1e-3 * v(dcff) * v(mass, stp)
vsensep chargep holdp 0
cholderp holdp vss 1p
fdeltap mass stp vsensep 1
bchargen chargen vss v = -1e-3 * v(dcff) * v(mass, stn)
vsensen chargen holdn 0
cholden holdn vss 1p
fdeltan mass stn vsensen 1

* stator parasitics
cstatorp stp vss {1p + split}
cstatorn stn vss {1p - split}

.ends mems_sensor
