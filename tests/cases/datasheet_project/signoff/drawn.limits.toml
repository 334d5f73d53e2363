kind = "analog"
kit = "sky130"

[[spec]]
name = "h_drawn"
figure = "ilfd_core.quad_error_deg"
max = 3
unit = "deg"
