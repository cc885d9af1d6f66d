[run]
name   = "test1"
commit = "0000000000000000000000000000000000000000"
date   = "2000-01-01 00:00 UTC"

[recorded]
crossings = "make crossings"
overrange = "make overrange-corners"

[signoff.kreadcolumn]
verdict = "OPEN"

[signoff.sc_amp]
verdict        = "PASS"
drc            = "pass"
lvs            = "pass"
pex            = "pass"
"sc_amp.area_um2" = 1000.0

[sources.kreadcolumn]
conv_gain = "extracted amplifier"
gain   = "extracted amplifier"
inl    = "extracted amplifier"
noise  = "extracted amplifier"
model  = "model"
seq    = "RTL in Icarus"

[sources.sc_amp]
amp = "extracted amplifier"
