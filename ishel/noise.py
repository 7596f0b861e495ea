"""Noise on the schematic preamplifier."""

import sys
from pathlib import Path

from . import post
from .model import Bench, note
from .waves import WaveError

DECK = Path("benches/noise.sp")
SCHEMATIC = Path("ip/ishel_preamp.spice")


def deck(bench):
    """The noise deck with the corner's blocks, the preamplifier taken from its schematic."""
    if not DECK.is_file() or not SCHEMATIC.is_file():
        raise WaveError(f"{DECK} or {SCHEMATIC} is missing")
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([
        lines[0] + ", schematic preamplifier",
        bench.transistor_header(),
        f".include {SCHEMATIC.resolve()}",
        *body,
        "",
    ])


def main():
    try:
        bench = Bench.from_environment()
        if "ishel_preamp_loop" in bench.netlist.read_text():
            raise WaveError("the netlist already holds ishel_preamp_loop, so the schematic would not be the one simulated")
        bench.run("noise", deck(bench), ["gain.txt", "noise.txt"])
    except (WaveError, OSError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    note("preamplifier from its schematic, the other blocks as listed")
    return post.main(["--dir", str(bench.folder), "--log", "noise.log", "noise", "noise.input_uvrms",
                      "--gain", "v(xdut.vout)"])


if __name__ == "__main__":
    sys.exit(main())
