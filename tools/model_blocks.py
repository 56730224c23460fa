"""Block runs behind the model's fit, shared by the model and fit benches."""

import os

import benchrun
import measure
import model_fit

DECKS = {
    "integ": "bench/fit_integ.sp",
    "pixel": "bench/pixel.sp",
    "release": "bench/fit_release.sp",
    "comp": "bench/fit_comp.sp",
    "dac": "bench/fit_dac.sp",
    "cap": "bench/fit_cap.sp",
}

ORDER = ("integ", "release", "pixel", "comp", "dac", "cap")


def jobs():
    """(folder name, deck) of each block run at this corner."""
    return [(name, benchrun.corner_deck(os.path.join(benchrun.ROOT, DECKS[name]))) for name in ORDER]


def fit(logs):
    """The model's parameters and the fit's figures from the block runs' logs {name: path}."""
    return model_fit.fit({name: measure.read_figures(logs[name]) for name in ORDER})
