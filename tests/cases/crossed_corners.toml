# Crossed corners, run by `make crossed` outside CI: the locked configuration
# with four more corners that the specification's ranges allow.
include = "signoff/osscar.toml"
name = "osscar-crossed"

[[corner]]
name = "slow_cold_high"
process = "ss"
vdd = 1.32
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "slow_mos_fast_passives"
process = "ss"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "fast_mos_slow_passives"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
