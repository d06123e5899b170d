kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain"
figure = "twotone.gain_db"
min = 10
unit = "dB"

[[spec]]
name = "oip3"
figure = "twotone.oip3_dbm"
min = 13
unit = "dBm"

[[spec]]
name = "oip3_mismatch"
figure = "twotone.oip3_dbm"
min = 14
unit = "dBm"
samples = 8

[[spec]]
name = "stability_k"
figure = "sparam.k_min"
min = 1
unit = ""

[[spec]]
name = "shutdown"
figure = "shutdown.idd_ua"
max = 5
unit = "uA"
corners = ["ff_hot"]
reason = "stated at the fast corner"

[[spec]]
name = "function_typical"
figure = "wakeup.gain_db"
min = 10
unit = "dB"

[[spec]]
name = "function"
figure = "wakeup.gain_db"
min = 9.5
unit = "dB"

[[spec]]
name = "p1db"
figure = "compression.op1db_dbm"
min = 5
unit = "dBm"
