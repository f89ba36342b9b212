kind = "models"

[[corner]]
name = "ss_cold"
temp = -20

[[spec]]
name = "sndr_stretch"
figure = "model.sndr_db"
min = 46
corners = ["ss_cold", "ss_hot"]

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 40
unit = "dB"
corners = ["ss_cold", "ss_hot"]

[[spec]]
name = "power"
figure = "sine.p_analog_uw"
max = 60

[[spec]]
name = "ramp_tokens"
figure = "ramp.token_error"
min = 0
