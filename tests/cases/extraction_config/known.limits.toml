# included by known.toml: a row with an upper bar and a printed row with none
[[spec]]
name = "undershoot"
max = 60

[[spec]]
name = "undershoot_stretch"
stretch = true
