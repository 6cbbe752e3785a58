[[spec]]
name = "thd"
figure = "trimmed.thd_dbc"
max = -34
unit = "dBc"

[[spec]]
name = "bandwidth"
figure = "track.bandwidth_ghz"
min = 20
unit = "GHz"

[[spec]]
name = "thd_dropped"
figure = "trimmed.thd_dbc"
max = -34
unit = "dBc"
corners = ["slow"]
