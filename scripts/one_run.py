#!/usr/bin/env python3
"""Options of `signoff sim` that run one bench exactly once, at its deck's own settings.

`signoff sim CONFIG BENCH` runs every variant that the rows on BENCH ask for: each value of each `at`
key, and each `samples` set. This prints the options that pin every such variant to the one plain run:
`--samples 0` (rows with samples are left out) and, for each key that a row on BENCH sweeps with `at`,
`--at KEY=VALUE` with the deck's own default (its `.param KEY=VALUE`, through its .include files), or
for vdd and temp the value of the configuration's corner (tt unless --corner says otherwise). make typ
uses it so that its one calibration run stays one run whatever rows the configuration holds.

Usage: scripts/one_run.py CONFIG BENCH [--corner NAME]
Exits 1, printing why, if the configuration, the bench, its deck or a default cannot be found.
"""
import re
import sys
import tomllib
from pathlib import Path


def load(path, seen=()):
    """The configuration and the files it includes, as one list of tables (each file's own)."""
    path = Path(path)
    if path in seen:
        return []
    data = tomllib.loads(path.read_text())
    tables = [data]
    include = data.get("include")
    for inc in [include] if isinstance(include, str) else (include or []):
        tables += load(inc, seen + (path,))
    return tables


def deck_params(deck, seen=()):
    """Every .param NAME=VALUE of the deck and of the files it includes (first definition kept)."""
    deck = Path(deck)
    if deck in seen or not deck.is_file():
        return {}
    found = {}
    lines = deck.read_text().splitlines()
    for line in lines:
        m = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if m:
            found.setdefault(m.group(1).lower(), m.group(2))
    for line in lines:
        m = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if m:
            for name, value in deck_params(deck.parent / m.group(1).strip("\"'"), seen + (deck,)).items():
                found.setdefault(name, value)
    return found


def main(argv):
    if len(argv) not in (3, 5) or (len(argv) == 5 and argv[3] != "--corner"):
        sys.exit("usage: scripts/one_run.py CONFIG BENCH [--corner NAME]")
    config, bench = argv[1], argv[2]
    corner_name = argv[4] if len(argv) == 5 else "tt"
    tables = load(config)
    benches = [b for t in tables for b in t.get("bench", []) if b.get("name") == bench]
    if len(benches) != 1 or "deck" not in benches[0]:
        sys.exit(f"one_run: {config} has no deck bench named {bench}")
    deck = benches[0]["deck"]
    if not Path(deck).is_file():
        sys.exit(f"one_run: the deck {deck} of bench {bench} is missing")
    corners = [c for t in tables for c in t.get("corner", []) if c.get("name") == corner_name]
    if len(corners) != 1:
        sys.exit(f"one_run: {config} has no corner named {corner_name}")
    keys = []
    for row in (r for t in tables for r in t.get("spec", [])):
        if row.get("figure", "").split(".")[0] == bench:
            keys += [k for k in row.get("at", {}) if k not in keys]
    params = deck_params(deck)
    options = ["--samples", "0"]
    for key in keys:
        if key in ("vdd", "temp"):
            value = corners[0].get(key)
        else:
            value = params.get(key.lower())
        if value is None:
            sys.exit(f"one_run: no default for {key} (swept by a row on {bench}) in {deck} or its includes")
        options += ["--at", f"{key}={value}"]
    print(" ".join(options))


if __name__ == "__main__":
    main(sys.argv)
