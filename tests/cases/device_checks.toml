# Device table checks

# The table tests run this deck with `signoff sim ... --schematic` at the
# three corners of CI and compare its figures with the device tables. No
# row reads it, so it gates nothing by itself.
include = ["signoff/shuntldo.limits.toml", "signoff/shuntldo_cells.toml"]

[[bench]]
name = "device_points"
deck = "tests/cases/device_points.spice"
