[[spec]]
name = "a"
max 4.0
