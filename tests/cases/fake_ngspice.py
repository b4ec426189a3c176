"""Made-up ngspice for the loop bench tests"""

# Stands in for `ngspice -b DECK` under benches/error_amp_loop.py. It reads
# the deck's ac and wrdata lines and writes, for each band, an AC file of
# v(pg) and v(vref) from a made-up loop gain T, with v(vref) = 1 and
# v(pg) = -T. It echoes PG's level where the deck runs op. FAKE_LOOP names
# the loop and FAKE_FAULT one fault: exit, missing, garbled or no_level.

import math
import os
import re
import sys
from pathlib import Path

PG_LEVEL = 0.8


# Loop of poles above a DC gain, with an optional resonant pole pair
def poles_loop(gain, poles, resonance=None):
    """Return T(f) = gain / prod(1 + jf/p) / (1 - (f/fr)^2 + jf/(Q fr))"""

    def loop(frequency):
        value = complex(gain)
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        if resonance:
            centre, quality = resonance
            x = frequency / centre
            value /= 1 - x * x + 1j * x / quality
        return value

    return loop


# The made-up loops
# simple: one crossing near 45 MHz with about 63 degrees of margin.
# resonant: the same, then a pole pair at 200 MHz with Q of 40 lifts |T|
# back above unity while its phase falls through -180 degrees, so the two
# crossings around 200 MHz have negative margins.
# undamped: the same pole pair with Q of 1e7, too sharp to place.
# low: a loop that never reaches unity. high: still above unity at 1 GHz.
LOOPS = {
    "simple": poles_loop(1000.0, [50e3, 100e6]),
    "resonant": poles_loop(1000.0, [50e3, 100e6], (200e6, 40.0)),
    "undamped": poles_loop(1000.0, [50e3, 100e6], (200e6, 1e7)),
    "low": poles_loop(0.5, [50e3]),
    "high": poles_loop(1e9, [10.0]),
}


# Frequencies of one ac line
def frequencies(spacing, points, start, stop):
    """Return the points of `ac dec|lin POINTS START STOP`"""
    if spacing == "dec":
        count = int(math.floor(math.log10(stop / start) * points + 1e-9)) + 1
        return [start * 10 ** (index / points) for index in range(count)]
    step = (stop - start) / (points - 1)
    return [start + index * step for index in range(points)]


def main(arguments):
    deck = Path(arguments[-1]).read_text()
    loop = LOOPS[os.environ["FAKE_LOOP"]]
    fault = os.environ.get("FAKE_FAULT", "")
    if fault == "exit":
        print("fake ngspice: made-up failure")
        return 1

    # Echo PG's level where the deck runs op
    if re.search(r"(?m)^op$", deck) and fault != "no_level":
        print(f"operating point pg_v {PG_LEVEL}")

    # Write each band's file
    band = None
    for line in deck.splitlines():
        words = line.split()
        if words[:1] == ["ac"]:
            band = frequencies(words[1], int(words[2]), float(words[3]), float(words[4]))
        elif words[:1] == ["wrdata"] and fault != "missing":
            rows = []
            for frequency in band:
                value = -loop(frequency)
                rows.append(f"{frequency:.12e} {value.real:.12e} {value.imag:.12e} {frequency:.12e} 1 0")
            if fault == "garbled":
                rows[len(rows) // 2] = "garbled line"
            Path(words[1]).write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
