# Datasheet curves, run by `make curves` outside CI: the locked configuration
# with the trim code sweep that the rest-frequency curve needs.
include = "signoff/osscar.toml"
name = "osscar-curves"

[[bench]]
name = "freq_code_sweep"
deck = "benches/freq_code_sweep.sp"
post = "python3 -m benches.freq_code_sweep"
cell = ["transconductor", "mirror", "bias", "ring"]
minutes = 40
