include = "signoff/flash3.limits.toml"

[[corner]]
name = "tt_3v0_m40"
process tt
