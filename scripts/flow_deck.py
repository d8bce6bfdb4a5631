#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_deck.py: fill and run the flow's ngspice decks
# ----------------------------------------------------------------------------
"""Shared by flow_wlen.py and flow_settle_lv.py."""

import os
import subprocess
from pathlib import Path


class DeckError(Exception):
    pass


def run_deck(template, folder, stem, values):
    """Fill the @KEY@ placeholders of a deck, run it in folder and return its output.

    MODELS and KIT come from PDK_ROOT. The filled deck and its log are kept
    in folder as stem.sp and stem.log.
    """
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise DeckError("PDK_ROOT is not set")
    values = {"MODELS": f"{pdk}/sky130A/libs.tech/ngspice/sky130.lib.spice",
              "KIT": f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
              **values}
    template = Path(template)
    deck = template.read_text()
    for key, value in values.items():
        deck = deck.replace(f"@{key}@", str(value))
    if "@" in deck:
        raise DeckError(f"{template.name} keeps a placeholder")

    folder = Path(folder)
    (folder / f"{stem}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise DeckError(f"ngspice failed on {stem}.sp, see {folder / stem}.log")
    return run.stdout
