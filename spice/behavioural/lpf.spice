* Behavioural filter: ideal parts of the plan's values
.subckt lpf vctrl VSS
Rzero vctrl zero 10k
C1 zero VSS 45p
C2 vctrl VSS 0.75p
.ends
