kind = "analog"

[[spec]]
name = "f3db"
figure = "response.f3db_mhz"
min = 225
max = 275

[[spec]]
name = "rejection_stretch"
figure = "response.rejection_db"
min = 35
stretch = true
