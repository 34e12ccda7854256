[[spec]]
name = "trimmed_output"
figure = "trim.vout_trimmed_v"
min = 1.194
max = 1.206
unit = "V"
samples = 30
