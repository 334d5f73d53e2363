kind = "models"
kit = "sky130"

[[spec]]
name = "a_low"
figure = "vco.f_low_ghz"
max = 1.41
unit = "GHz"

[[spec]]
name = "b_fail"
figure = "pump.spur_dbc"
max = -40
unit = "dBc"

[[spec]]
name = "c_pending"
figure = "loop.lock_phase_ps"
max = 50
unit = "ps"

[[spec]]
name = "d_missing"
figure = "model.jitter_rms_ps"
max = 1.5
unit = "ps rms"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "e_samples"
figure = "window.window_skew_ps"
min = -50
max = 50
samples = 4
unit = "ps"

[[spec]]
name = "h_two_corners"
figure = "ilfd.quad_error_deg"
max = 3
samples = 2
corners = ["tt", "ss"]
reason = "mismatch at the typical and the slow corner"
unit = "deg"

[[spec]]
name = "f_stretch"
figure = "vco.f_low_ghz"
max = 1.4
unit = "GHz"
stretch = true
