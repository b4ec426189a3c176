# LDO half checks of the bench tests

# The bench tests run these decks with `signoff sim ... --schematic` and read
# spec/values.csv. Each deck exists only for a test, and each row only
# records a figure, so none is a limit of the specification.
include = ["signoff/shuntldo.limits.toml", "signoff/shuntldo_cells.toml"]

# Second-method decks

[[bench]]
name = "ldo_loop_broken"
deck = "tests/cases/ldo_loop_broken.spice"

[[bench]]
name = "ldo_loadreg_ends"
deck = "tests/cases/ldo_loadreg_ends.spice"

[[bench]]
name = "ldo_step_measured"
deck = "tests/cases/ldo_step_measured.spice"

[[bench]]
name = "ldo_step_fine"
deck = "tests/cases/ldo_step_fine.spice"

# Recorded figures

[[spec]]
name = "check_broken_pm"
figure = "ldo_loop_broken.pm_deg"
cell = "error_amp"
unit = "deg"
stretch = true
about = "phase margin of the LDO half with the loop broken by a large L and C at FB"
at = {vin = ["1.352"], cl = ["100p"], load = ["0"]}

[[spec]]
name = "check_broken_crossover"
figure = "ldo_loop_broken.crossover_mhz"
cell = "error_amp"
unit = "MHz"
stretch = true
about = "last unity-gain crossing of the LDO half with the loop broken by a large L and C at FB"
at = {vin = ["1.352"], cl = ["100p"], load = ["0"]}

[[spec]]
name = "check_vout_noload"
figure = "ldo_loadreg_ends.noload_v"
cell = "error_amp"
unit = "V"
stretch = true
about = "VOUT at no load from an operating point"
at = {vin = ["1.352"]}

[[spec]]
name = "check_vout_full"
figure = "ldo_loadreg_ends.full_v"
cell = "error_amp"
unit = "V"
stretch = true
about = "VOUT at the end of the load range from an operating point"
at = {vin = ["1.352"]}

[[spec]]
name = "check_step_rise"
figure = "ldo_step_measured.rise_mv"
cell = "error_amp"
unit = "mV"
stretch = true
about = "excursion on the rising edge of the load step by ngspice's measures"
at = {vin = ["1.428"], cl = ["100p"]}

[[spec]]
name = "check_step_fall"
figure = "ldo_step_measured.fall_mv"
cell = "error_amp"
unit = "mV"
stretch = true
about = "excursion on the falling edge of the load step by ngspice's measures"
at = {vin = ["1.428"], cl = ["100p"]}

[[spec]]
name = "check_step_fine_rise"
figure = "ldo_step_fine.rise_mv"
cell = "error_amp"
unit = "mV"
stretch = true
about = "excursion on the rising edge of the load step with a largest time step of 2 ns"
at = {vin = ["1.428"], cl = ["100p", "300n"]}

[[spec]]
name = "check_step_fine_fall"
figure = "ldo_step_fine.fall_mv"
cell = "error_amp"
unit = "mV"
stretch = true
about = "excursion on the falling edge of the load step with a largest time step of 2 ns"
at = {vin = ["1.428"], cl = ["100p", "300n"]}

[[bench]]
name = "ldo_loadreg_named"
deck = "tests/cases/ldo_loadreg_named.spice"

[[spec]]
name = "check_named_mn_noload"
figure = "ldo_loadreg_named.named_mn_noload_ua"
cell = "error_amp"
unit = "uA"
stretch = true
about = "drain current of MN at no load, read by its drawn name"
at = {vin = ["1.352", "1.835"]}

[[bench]]
name = "ea_driver_sweep"
deck = "tests/cases/ea_driver_sweep.spice"

[[bench]]
name = "ea_driver_point"
deck = "tests/cases/ea_driver_point.spice"

[[spec]]
name = "check_gm_mfb"
figure = "ea_driver_sweep.gm_mfb_ms"
cell = "error_amp"
unit = "mS"
stretch = true
about = "gm of the first copy's MFB in bench ea_driver, read by name"
at = {vin = ["1.352"]}

[[spec]]
name = "check_held_gm"
figure = "ea_driver_sweep.held_gm_ms"
cell = "error_amp"
unit = "mS"
stretch = true
about = "transconductance of A1 with its output held at GATE's level, by a DC difference of 20 mV about the reference"
at = {vin = ["1.352"]}

[[spec]]
name = "check_sweep_source"
figure = "ea_driver_sweep.sweep_source_ua"
cell = "error_amp"
unit = "uA"
stretch = true
about = "largest current A1 sources over a sweep of its divider side"
at = {vin = ["1.352"]}

[[spec]]
name = "check_sweep_sink"
figure = "ea_driver_sweep.sweep_sink_ua"
cell = "error_amp"
unit = "uA"
stretch = true
about = "largest current A1 sinks over a sweep of its divider side"
at = {vin = ["1.352"]}

[[spec]]
name = "check_point_lag"
figure = "ea_driver_point.point_lag_deg"
cell = "error_amp"
unit = "deg"
stretch = true
about = "phase lag into PG at 30 MHz against 1 kHz from two single AC points"
at = {vin = ["1.352"]}

[[bench]]
name = "ldo_settle_written"
deck = "tests/cases/ldo_settle_written.spice"

[[spec]]
name = "check_settle_written"
figure = "ldo_settle_written.settle_us"
cell = "error_amp"
unit = "us"
stretch = true
about = "settling time of the deck that writes VOUT, the bench's own reading"
at = {vin = ["1.835"], cl = ["300n"], load = ["8.07m"]}
