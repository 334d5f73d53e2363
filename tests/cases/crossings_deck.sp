small deck in the form sign-off runs
.param band = {vdd < 1.75 ? 1 : vdd > 1.85 ? 4 : 2}
.include $ROOT/spice/coil.spice
Vdd VDD 0 {vdd}
.end
