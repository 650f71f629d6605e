kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "mc_trimmed"
figure = "trim.freq_err_pct"
min = -1
max = 1
samples = 40

[[spec]]
name = "untrimmed_spread"
figure = "trim.freq_untrimmed_khz"
max = 0.03
samples = 40
statistic = "sigma/mean"
stretch = true
