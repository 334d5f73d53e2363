* Behavioural filter: ideal parts, R and C1 as in the schematic, C2 of the plan
.subckt lpf vctrl VSS
Rzero vctrl zero 7.5k
C1 zero VSS 61.2p
C2 vctrl VSS 0.75p
.ends
