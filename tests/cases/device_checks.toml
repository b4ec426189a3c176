# Device table checks

# The table tests run these decks with `signoff sim ... --schematic` and
# compare their figures with the device tables, device_points at the three
# corners of CI on the tables' grid, device_between at tt between grid
# points and device_width at tt against the tables of two finger widths.
# tests/cases/device_decks.py writes device_points and device_width. No row
# reads them, so they gate nothing by themselves.
include = ["signoff/shuntldo.limits.toml", "signoff/shuntldo_cells.toml"]

[[bench]]
name = "device_points"
deck = "tests/cases/device_points.spice"

[[bench]]
name = "device_between"
deck = "tests/cases/device_between.spice"

[[bench]]
name = "device_width"
deck = "tests/cases/device_width.spice"
