* Behavioural bias
.subckt bias VDD VSS vco_en icp vtail vvar1 vvar2 vvar3 vpreset
Vtail VDD vtail 0.8
Vvar1 vvar1 VSS 0.45
Vvar2 vvar2 VSS 0.75
Vvar3 vvar3 VSS 1.05
Vpreset vpreset VSS 0.9
Iicp icp VSS 50u
Ren vco_en VSS 1meg
.ends
