"""Model bench: the Verilog-A filter model calibrated on its own, against the transistor core"""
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
    print("model bench: %s corner, %s band, %g C, %g pF load" % (corner["corner"], gb.BANDS[band][0],
                                                                 corner["temp"], load_pf), flush=True)
    gb.say_views(corner)
    md.check_model()

    # parameters from block simulations
    found, parameters = md.model_at(corner, folder, band, load_pf)
    print("model card: " + fm.model_card(parameters, found["fit"]["i_ref"]).replace("\n", "; "), flush=True)

    # trim and search on the model
    result = md.calibrate_model(corner, folder, band, found, parameters, load_pf * 1e-12)

    # tuning range of the model, codes 0 and 63
    vcm = found["taps"]["lo"] * corner["vdd"]
    range_hz = [md.model_cutoff(folder, parameters, found["tails"][(code, 0)], vcm) for code in (0, 63)]
    print("model range: %.4g Hz at code 0, %.4g Hz at code 63" % tuple(range_hz), flush=True)

    # transistor core at the model's code
    print("transistor core: .ac at code %d, half %d" % (result["code"], result["half"]), flush=True)
    fc_transistor = md.transistor_cutoff(corner, folder, result["code"], result["half"], band)

    print("trim = %d" % result["trim"])
    print("code = %d" % result["code"])
    print("tail_ua = %.5f" % (result["tail_a"] * 1e6))
    print("model_fc_hz = %.6g" % result["fc_hz"])
    print("transistor_fc_hz = %.6g" % fc_transistor)
    print("model_cal_error_pct = %.3f" % measure.cutoff_error_pct(result["fc_hz"], target))
    print("model_fc_code0_hz = %.6g" % range_hz[0])
    print("model_fc_code63_hz = %.6g" % range_hz[1])
    print("error_pct = %.3f" % (100 * (result["fc_hz"] / fc_transistor - 1)))
    print("run_s = %.0f" % (time.monotonic() - started))


if __name__ == "__main__":
    gb.run_bench("model", main)
