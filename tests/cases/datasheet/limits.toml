kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0, cwire = 0.15e-15 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.2, cscale = 1.2, cwire = 0.15e-15 }

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = -40
params = { rscale = 0.8, cscale = 0.8, cwire = 0.15e-15 }

[[spec]]
name = "range_low"
figure = "bands.iq_min_ghz"
max = 3.25
unit = "GHz"
at = { temp = [-40, 125] }

[[spec]]
name = "band_overlap"
figure = "bands.overlap_min_pct"
min = 1.0
unit = "%"
at = { temp = [-40, 125] }

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 3.0
unit = "us"

[[spec]]
name = "phase_margin"
figure = "model.pm_min_deg"
min = 50.0
unit = "deg"

[[spec]]
name = "random_jitter"
figure = "model.rj_ps"
max = 4.0
unit = "ps rms"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 40.0
unit = "mW"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "quadrature_error"
figure = "quad.trimmed_error_deg"
max = 3.0
unit = "deg"

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "the flow times its own corners"

[[spec]]
name = "supply_jitter"
figure = "model.supply_jitter_ps"
unit = "ps rms"
stretch = true
