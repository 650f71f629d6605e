kind = "analog"

[[spec]]
name = "duty"
min = 45

[spec]
name = "freq"
