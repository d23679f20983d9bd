kind = "analog"
[[corner]
name = "typical"
