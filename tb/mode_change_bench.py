#!/usr/bin/env python3
import sys

import decks
import mode_change_post
import wake_bench

# The switching copy runs in the mode given by low_power and the running copy in the other one,
# which the steady deck takes from its own mode file
NEW_MODE = "mode_after.spice"


def plan(folder):
    decks.write_mode(folder, 1 - decks.low_power(), NEW_MODE)
    return {mode_change_post.SWITCHING_RUN: {}, mode_change_post.STEADY_RUN: {"mode": NEW_MODE}}


def measure(folder):
    return mode_change_post.figures(*mode_change_post.read_runs(folder), decks.low_power())


def main():
    return wake_bench.bench("mode_change", plan, measure)


if __name__ == "__main__":
    sys.exit(main())
