kind = "models"

[[spec]]
name = "gain"
about = "Power gain"
figure = "twotone.gain_db"
min = 10
unit = "dB"

[[spec]]
name = "shutdown"
about = "Shutdown current"
figure = "shutdown.idd_ua"
max = 5
unit = "uA"
samples = 2

[[spec]]
name = "model_agreement"
about = "Model OIP3 against the transistors"
figure = "model.oip3_error_db"
max = 1.5
unit = "dB"
