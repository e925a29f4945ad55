# Not TOML

[[ring]
name = "guard"
