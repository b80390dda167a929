#!/usr/bin/env python3
import sys

import decks
import wake_post
from wrdata import MeasureError

# The copy of fogwake_core in each run, waking run first
COPIES = {wake_post.WAKING_RUN: "xwake", wake_post.STEADY_RUN: "xsteady"}
SEQUENCER = decks.ROOT / "build" / "rtl" / "fogwake_seq.vvp"


def main():
    try:
        if not SEQUENCER.is_file():
            raise decks.DeckError(f"{SEQUENCER} is missing; make rtl compiles the sequencer")
        folder = decks.signoff_folder()
        flat = decks.flat_core(folder / "cells.spice")
        for name in COPIES:
            decks.write_deck(folder, name, flat)
        # One run after the other, each on one thread
        for name in COPIES:
            decks.run_deck(folder, name)
        figures = wake_post.figures(*wake_post.read_pair(folder))
    except (decks.DeckError, MeasureError, OSError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
