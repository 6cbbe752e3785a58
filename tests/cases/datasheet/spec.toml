[[corner]]
name = "typical"
process = "tt"
vdd = 2.5
temp = 27
params = {vddl = 1.2, trim_vdd = 2.5, trim_temp = 27}

[[corner]]
name = "slow"
process = "ss"
vdd = 2.25
temp = -40
hbt = "wcs"
params = {vddl = 1.08, trim_vdd = 2.5, trim_temp = 27}

[[corner]]
name = "fast"
process = "ff"
vdd = 2.75
temp = 105
hbt = "bcs"
params = {vddl = 1.32, trim_vdd = 2.5, trim_temp = 27}

[[spec]]
name = "thd"
figure = "trimmed.thd_dbc"
max = -34
unit = "dBc"
about = "THD after trim"

[[spec]]
name = "thd_mismatch"
figure = "trimmed.thd_dbc"
max = -34
unit = "dBc"
samples = 1
about = "THD for each mismatch sample"

[[spec]]
name = "bandwidth"
figure = "track.bandwidth_ghz"
min = 20
unit = "GHz"
at = {temp = [-40, 27, 105]}
about = "track-mode bandwidth"

[[spec]]
name = "s11"
figure = "track.s11_db"
max = -10
unit = "dB"
at = {temp = [-40, 27, 105]}
about = "largest S11"

[[spec]]
name = "feedthrough_grid"
figure = "trimmed.feedthrough_db"
max = -30
unit = "dB"
corners = ["slow", "fast"]
at = {vdd = [2.25, 2.75], temp = [-40, 105]}
about = "feedthrough with the code held at the supply and temperature ends"

[[spec]]
name = "feedthrough_untrimmed"
figure = "trimmed.feedthrough_untrimmed_db"
stretch = true
unit = "dB"
about = "feedthrough at code 1000"

[[spec]]
name = "vce"
figure = "stress.vce_max_v"
max = 1.6
unit = "V"
at = {vdd = 2.75, temp = [-40, 105]}
about = "largest Vce"

[[spec]]
name = "model_thd"
figure = "model.thd_error_db"
max = 2
unit = "dB"
corners = ["typical"]
about = "model THD against transistor THD"

[[spec]]
name = "sfdr"
figure = "model.sfdr_db"
min = 38
unit = "dB"
stretch = true
corners = ["typical"]
about = "SFDR of the model"
