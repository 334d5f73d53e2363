include = "signoff/drawn.limits.toml"
