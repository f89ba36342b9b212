[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = forty
corners = ["ss_cold", "ss_hot"]
