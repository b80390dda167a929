#!/usr/bin/env python3
import sys

import decks
import wake_post
from wrdata import MeasureError

# The copy of fogwake_core in each run, waking run first
COPIES = {wake_post.WAKING_RUN: "xwake", wake_post.STEADY_RUN: "xsteady"}
SEQUENCER = decks.ROOT / "build" / "rtl" / "fogwake_seq.vvp"


def bench(program, plan, measure):
    """Writes the decks that plan(folder) names, each with its retargeting, runs them one after the
    other on one thread each, and prints measure(folder)."""
    try:
        if not SEQUENCER.is_file():
            raise decks.DeckError(f"{SEQUENCER} is missing; make rtl compiles the sequencer")
        folder = decks.signoff_folder()
        flat = decks.flat_core(folder / "cells.spice")
        runs = plan(folder)
        for name, retarget in runs.items():
            decks.write_deck(folder, name, flat, **retarget)
        for name in runs:
            decks.run_deck(folder, name)
        figures = measure(folder)
    except (decks.DeckError, MeasureError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    return bench("wake", lambda folder: {name: {} for name in COPIES},
                 lambda folder: wake_post.figures(*wake_post.read_pair(folder)))


if __name__ == "__main__":
    sys.exit(main())
