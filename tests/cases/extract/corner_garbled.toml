# Not valid TOML.
[[corner]
name = "tt"
