include = "x"
[[spec]
name = 
