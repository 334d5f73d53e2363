* Behavioural pump: 500 uA each way, preset through 1 k while loop_en is low
.subckt cp VDD VSS up upb dn dnb loop_en icp vpreset vctrl params: icp=500u
Bpump VSS vctrl I = {icp}*(V(loop_en)>0.9)*(0.5*(1+tanh(20*(V(up)-0.9))) - 0.5*(1+tanh(20*(V(dn)-0.9))))
Bpreset vctrl VSS I = (V(loop_en)<0.9)*(V(vctrl)-V(vpreset))/1k
Ricp icp VDD 1meg
Rupb upb VSS 1meg
Rdnb dnb VSS 1meg
.ends
