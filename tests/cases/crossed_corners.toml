# nearest names the locked corner that each one is compared with.

[[corner]]
name = "x_ss_cold_r08"
process = "ss"
vdd = 0.665
temp = -40
rscale = 0.8
cscale = 0.8
nearest = "ss_cold"

[[corner]]
name = "x_ss_hot_r08"
process = "ss"
vdd = 0.665
temp = 125
rscale = 0.8
cscale = 0.8
nearest = "ss_hot"

[[corner]]
name = "x_ff_hot_lowv"
process = "ff"
vdd = 0.665
temp = 125
rscale = 0.8
cscale = 0.8
nearest = "ff_hot"

[[corner]]
name = "x_ff_hot_r12"
process = "ff"
vdd = 0.735
temp = 125
rscale = 1.2
cscale = 1.2
nearest = "ff_hot"

[[corner]]
name = "x_ff_cold_r12"
process = "ff"
vdd = 0.735
temp = -40
rscale = 1.2
cscale = 1.2
nearest = "ff_cold"
