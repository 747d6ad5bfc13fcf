"""Mismatch bench: one sample's offset and core gm, then trim and search on the filter model"""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import filter_model as fm
import gemsaf_bench as gb
import measure
import model_decks as md
import spice


def main():
    started = time.monotonic()
    corner = spice.corner()
    band = gb.band_from_env(os.environ)
    load_pf = gb.load_from_env(os.environ)
    folder = corner["dir"]
    target = gb.BANDS[band][1]
    seed = os.environ.get("SIGNOFF_SEED", "none")
    print("mismatch bench: %s corner, seed %s, %s band" % (corner["corner"], seed, gb.BANDS[band][0]), flush=True)
    gb.say_views(corner)
    md.check_model()

    # this sample's parameters, offset from offset_sample
    found = md.extract(corner, folder, band, full_table=False)
    offset = found["offset"]

    # this sample's gm from core_gm, with the exponent of the fit
    print("parameters: core gm of this sample", flush=True)
    sample = md.plain_deck(corner, folder, "core_gm", ["gm_us", "tail_ua"])
    fit = dict(found["fit"], gm_ref=sample["gm_us"] * 1e-6, i_ref=sample["tail_ua"] * 1e-6)
    print("core_gm: %.3f uS at %.4f uA" % (sample["gm_us"], sample["tail_ua"]), flush=True)
    vos = (offset["offset_mv"] - offset["comparator_mv"] / found["gain"]) / 1000
    parameters = fm.model_parameters(fit, found["gain"], found["caps"], load_pf * 1e-12, found["vgs"], vos)
    print("model card: " + fm.model_card(parameters, fit["i_ref"]).replace("\n", "; "), flush=True)

    # trim and search on the model
    result = md.calibrate_model(corner, folder, band, found, parameters, load_pf * 1e-12)

    print("offset_mv = %.3f" % offset["offset_mv"])
    print("gm_us = %.4f" % sample["gm_us"])
    print("trim = %d" % result["trim"])
    print("code = %d" % result["code"])
    print("model_fc_hz = %.6g" % result["fc_hz"])
    print("error_pct = %.3f" % measure.cutoff_error_pct(result["fc_hz"], target))
    print("run_s = %.0f" % (time.monotonic() - started))


if __name__ == "__main__":
    gb.run_bench("mismatch", main)
