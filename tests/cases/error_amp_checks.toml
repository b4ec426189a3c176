# Error amplifier checks of the bench tests

# The bench tests run these decks with `signoff sim ... --schematic` and read
# spec/values.csv. Each deck exists only for a test, and each row only
# records a figure, so none is a limit of the specification.
include = ["signoff/shuntldo.limits.toml", "signoff/shuntldo_cells.toml"]

# Second-method decks

[[bench]]
name = "error_amp_gm"
deck = "tests/cases/error_amp_gm.spice"

[[bench]]
name = "error_amp_offset_series"
deck = "tests/cases/error_amp_offset_series.spice"

[[bench]]
name = "error_amp_pghigh"
deck = "tests/cases/error_amp_pghigh.spice"

[[bench]]
name = "error_amp_stress_device"
deck = "tests/cases/error_amp_stress_device.spice"

[[bench]]
name = "error_amp_loop_meas"
deck = "tests/cases/error_amp_loop_meas.spice"

# Recorded figures

[[spec]]
name = "check_gm"
figure = "error_amp_gm.gm_ms"
cell = "error_amp"
unit = "mS"
stretch = true
about = "gm of MFB at the operating point of the loop bench"
at = {vin = ["1.4", "1.8"]}

[[spec]]
name = "check_series_offset"
figure = "error_amp_offset_series.offset_mv"
cell = "error_amp"
unit = "mV"
stretch = true
about = "offset with a source in series with FB"
at = {vin = ["1.8"], shift = ["0", "10m", "-10m"]}

[[spec]]
name = "check_series_offset_abs"
figure = "error_amp_offset_series.offset_abs_mv"
cell = "error_amp"
unit = "mV"
stretch = true
about = "magnitude of the offset with a source in series with FB"
at = {vin = ["1.8"], shift = ["0", "10m", "-10m"]}

[[spec]]
name = "check_pg_high"
figure = "error_amp_pghigh.pg_low_mv"
cell = "error_amp"
unit = "mV"
stretch = true
about = "PG with FB 50 mV above VREF, open loop"

[[spec]]
name = "check_drain_bulk"
figure = "error_amp_stress_device.drain_bulk_v"
cell = "error_amp"
unit = "V"
stretch = true
about = "drain less bulk of MFB from the device's own operating-point values"
at = {vin = ["2.1"]}

[[spec]]
name = "check_thin_oxide_mfb"
figure = "error_amp_stress_op.largest_v_xmfb"
cell = "error_amp"
unit = "V"
stretch = true
about = "largest terminal voltage of MFB from benches/thin_oxide_op.py"
at = {vin = ["2.1"]}

[[spec]]
name = "check_meas_gain"
figure = "error_amp_loop_meas.gain_db"
cell = "error_amp"
unit = "dB"
stretch = true
about = "loop gain of A1 in unity feedback at 1 Hz read by meas"
at = {vin = ["1.8"]}

[[spec]]
name = "check_meas_pm"
figure = "error_amp_loop_meas.pm_deg"
cell = "error_amp"
unit = "deg"
stretch = true
about = "phase margin of A1 in unity feedback read by meas on the first crossing, as the loop bench read it before the crossing finder"
at = {vin = ["1.8"]}

[[spec]]
name = "check_meas_crossover"
figure = "error_amp_loop_meas.crossover_mhz"
cell = "error_amp"
unit = "MHz"
stretch = true
about = "first unity-gain crossing of A1 in unity feedback read by meas"
at = {vin = ["1.8"]}
