include = "signoff/primitives.limits.toml"
