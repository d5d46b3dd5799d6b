kind = "analog"
[[spec]
name = "s11_915"
