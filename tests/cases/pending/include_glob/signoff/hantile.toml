include = "signoff/*.limits.toml"
