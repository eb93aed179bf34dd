kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.7
temp = 85

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
max = 4.5
unit = "dB"
about = "Noise figure, worst from 0.3 to 1.5 GHz"

[[spec]]
name = "nf_mismatch"
figure = "noise.nf_1g_db"
max = 4.5
unit = "dB"
samples = 3
about = "Noise figure at 1 GHz in every mismatch sample"

[[spec]]
name = "cancellation_mismatch"
figure = "noise.cancel_db"
unit = "dB"
samples = 3
statistic = "3sigma"
stretch = true
about = "Residual of the matching device's drain noise, mean and 3 sigma"

[[spec]]
name = "nf_1g_typical"
figure = "noise.nf_1g_db"
max = 3.0
unit = "dB"
corners = ["tt"]
stretch = true
about = "Stretch goal: noise figure at 1 GHz, typical"

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 13
unit = "dB"
about = "Voltage gain from the pad to the output"

[[spec]]
name = "s11"
figure = "ac.s11_max_db"
max = -8
unit = "dB"
about = "Input reflection at the pad"

[[spec]]
name = "s11_stretch"
figure = "ac.s11_max_db"
max = -10
unit = "dB"
stretch = true
about = "Stretch goal: input reflection at the pad"

[[spec]]
name = "k"
figure = "stability.k_min"
min = 1
about = "Rollett K"

[[spec]]
name = "mu"
figure = "stability.mu_min"
min = 1
about = "Edwards-Sinsky mu"

[[spec]]
name = "startup"
figure = "startup.settle_ns"
max = 2000
unit = "ns"
about = "Settling after the pd release"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
about = "Model gain error at 1 GHz"
