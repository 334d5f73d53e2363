* Differential coil of 4 nH with Q = 10 at 1.44 GHz, as a pi model
.subckt coil p n VSS

* SERIES BRANCH
* 3.3 ohm gives Q = 10 at 1.44 GHz together with the substrate loss below.
lcoil p mid 4n
rcoil mid n 3.3

* SUBSTRATE
* 110 fF a side is the met5 area and fringe capacitance (6.32 aF/um2 and 38.85 aF/um in the
* PDK's magic tech file) of a 10 um trace about 1.6 mm long, split between the two ends.
* 500 ohm is an estimate of the substrate spreading resistance; it lowers Q from 11 to 10.
coxp p subp 110f
rsubp subp VSS 500
coxn n subn 110f
rsubn subn VSS 500

.ends
