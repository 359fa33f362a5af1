[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_cold"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "dac"
deck = "benches/dac.sp"
post = "python3 benches/dac_post.py"

[[bench]]
name = "model"
command = "python3 benches/model.py"

[[spec]]
name = "settle_fast"
figure = "settle.settle_ns"
max = 250
unit = "ns"
at = {mode = 1}

[[spec]]
name = "settle_slow"
figure = "settle.settle_ns"
max = 250
unit = "ns"
at = {mode = 0}

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -12
max = 12
statistic = "3sigma"
unit = "mV"
at = {mode = 1}

[[spec]]
name = "dac_fast"
figure = "dac.worst_err_lsb"
max = 0.5
unit = "LSB"
at = {mode = 1}

[[spec]]
name = "sfdr"
figure = "model.sfdr_db"
min = 48
unit = "dB"
stretch = true
at = {mode = 1}

[[spec]]
name = "slew_rise"
figure = "settle.slew_rise_vus"
min = 1
unit = "V/us"
at = {mode = 1}
