include = "signoff/small.limits.toml"

[[spec]]
name = "g_project"
figure = "ilfd.trim_code"
min = 1
max = 14
unit = "code"
