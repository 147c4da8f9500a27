# Offset of rrcomp over mismatch samples on the schematic at tt, from the offset testbench.
# Written from the runs named below, on 2026-12-25, with the mirror MSN1 and MSN2 at 2.03/14 um.
# Rerun them after any change of the devices in designs/sky130/rrcomp.json; the budget test
# refuses the record when the devices below no longer match the design file.

[design]
mirror = [2.03, 14.0]
input_n = [7.12, 6.0]
input_p = [20.26, 6.0]
fold = [14.96, 20.0]

[vcm1p65]
samples = 60
sigma_mv = 2.2495
mean_mv = 0.1653
run = "signoff sim signoff/rrcomp_sky130.toml offset --corner tt --schematic --samples 60"

[vcm0p25]
samples = 30
sigma_mv = 2.5515
mean_mv = 0.2751
run = "signoff sim signoff/rrcomp_sky130.toml offset --corner tt --schematic --samples 30 --at vcm=0.25,3.05"

[vcm3p05]
samples = 30
sigma_mv = 1.5809
mean_mv = -0.0855
run = "signoff sim signoff/rrcomp_sky130.toml offset --corner tt --schematic --samples 30 --at vcm=0.25,3.05"
