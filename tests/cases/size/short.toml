# Bitcell sizing targets with a short search, for the tests

vdd = 0.9
temp = 27

# Search and verification counts
[search]
seed = 7
trials = 8
batch = 4
startup = 4
draws = 20
draw_seed = 1
candidates = 1
retries = 3
start_step = 0.05
start_steps = 0

# One target for each row of the locked specification, with its corners and stretch flag
[[target]]
row = "hsnm"
figure = "hold.hsnm_mv"
min = 120

[[target]]
row = "rsnm"
figure = "read.rsnm_mv"
min = 60

[[target]]
row = "wm"
figure = "write.wm_mv"
min = 200

[[target]]
row = "leak_hold0"
figure = "standby.leak0_pa"
max = 200
corners = ["tt"]

[[target]]
row = "leak_hold1"
figure = "standby.leak1_pa"
max = 200
corners = ["tt"]

[[target]]
row = "iread"
figure = "read.iread_ua"
min = 2
corners = ["tt"]

# Mean less three sigma must also reach this many sigma, two standard errors over 40 samples
[[target]]
row = "hsnm_mc"
figure = "hold.hsnm_mv"
min = 0
corners = ["tt"]
samples = 40
statistic = "3sigma"
sigmas = 0.75

[[target]]
row = "wm_mc"
figure = "write.wm_mv"
min = 0
corners = ["tt"]
samples = 40
statistic = "3sigma"
sigmas = 0.75

# Judged on the 8x8 array by signoff; the equations do not predict it
[[target]]
row = "pattern"
figure = "pattern.errors"
max = 0
cells = ["p10t"]

[[target]]
row = "area"
figure = "cell.area_um2"
max = 10
stretch = true

[[target]]
row = "iread_ss"
figure = "read.iread_ua"
min = 2
corners = ["ss"]
stretch = true

[[target]]
row = "leak_hold0_ff"
figure = "standby.leak0_pa"
max = 200
corners = ["ff"]
stretch = true

[[target]]
row = "leak_hold1_ff"
figure = "standby.leak1_pa"
max = 200
corners = ["ff"]
stretch = true

# Measured error of the equations against ngspice, rounded up to 0.1 %, from the P10T tables of the
# Agreement of the equations page (scavolt agree p10t --pdk both --samples 1000 on the schematic run
# of make schematic). A row or corner missing here is guarded by 15 %.
[error.p10t.sky130A]
hsnm = { tt = 0.003, ss = 0.002, ff = 0.006, sf = 0.003, fs = 0.007 }
rsnm = { tt = 0.003, ss = 0.002, ff = 0.006, sf = 0.003, fs = 0.007 }
wm = { tt = 0.005, ss = 0.005, ff = 0.005, sf = 0.006, fs = 0.005 }
leak_hold0 = { tt = 0.006 }
leak_hold1 = { tt = 0.189 }
iread = { tt = 0.030 }
iread_ss = { ss = 0.002 }
leak_hold0_ff = { ff = 0.043 }
leak_hold1_ff = { ff = 0.073 }
area = { tt = 0.0 }

[error.p10t.ihp-sg13g2]
hsnm = { tt = 0.002, ss = 0.004, ff = 0.001, sf = 0.002, fs = 0.002 }
rsnm = { tt = 0.002, ss = 0.004, ff = 0.001, sf = 0.002, fs = 0.002 }
wm = { tt = 0.001, ss = 0.004, ff = 0.001, sf = 0.001, fs = 0.003 }
leak_hold0 = { tt = 0.095 }
leak_hold1 = { tt = 0.173 }
iread = { tt = 0.004 }
iread_ss = { ss = 0.001 }
leak_hold0_ff = { ff = 0.017 }
leak_hold1_ff = { ff = 0.039 }

# Search space of the P10T cell on SKY130: widths from the kit's minimum on its 5 nm grid, lengths fixed
[space.p10t.sky130A]
PM3 = { w = [0.42, 1.26], l = 0.15 }
PM1 = { w = [0.42, 1.26], l = 0.15 }
MN3 = { w = [0.42, 1.26], l = 0.15 }
MN2 = { w = [0.42, 1.26], l = 0.15 }
PM2 = { w = [0.42, 1.26], l = 0.15 }
MN5 = { w = [0.42, 1.26], l = 0.15 }
MN4 = { w = [0.42, 1.26], l = 0.15 }
PM4 = { w = [0.42, 1.26], l = 0.15 }
MN6 = { w = [0.42, 1.26], l = 0.15 }
MN1 = { w = [0.42, 1.26], l = [0.15, 0.3] }
