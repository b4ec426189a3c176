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
