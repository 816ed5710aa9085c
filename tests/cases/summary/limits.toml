kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 105
res = "bcs"
cap = "bcs"

[[spec]]
name = "function_tt"
figure = "vco.f_vco_ghz"
min = 2.3
max = 2.7
unit = "GHz"
corners = ["tt"]
reason = "the centre is bound at typical alone"

[[spec]]
name = "function"
figure = "vco.div_ratio"
min = 7.98
max = 8.02

[[spec]]
name = "startup"
figure = "startup.t_full_ns"
max = 50
unit = "ns"

[[spec]]
name = "replica_pm"
figure = "loop.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "swing"
figure = "swing.swing_mv"
min = 300
max = 500
unit = "mV"
samples = 6
corners = ["tt", "ff_hot"]

[[spec]]
name = "duty"
figure = "swing.duty_pct"
min = 45
max = 55
unit = "%"
samples = 6
corners = ["tt", "ff_hot"]

[[spec]]
name = "divider"
figure = "swing.div_ratio"
min = 7.98
max = 8.02
samples = 6
corners = ["tt", "ff_hot"]

[[spec]]
name = "power"
figure = "power.p_mw"
max = 11
unit = "mW"
corners = ["tt"]
reason = "supply power is bounded at typical"

[[spec]]
name = "pushing"
figure = "pushing.push_pct"
max = 1
unit = "%/100mV"
corners = ["tt"]
stretch = true

[[spec]]
name = "model_match"
figure = "model.f_error_pct"
max = 3
unit = "%"

[[spec]]
name = "search"
figure = "model.search_margin_pct"
min = 10
unit = "%"
