"""Fit the rectifier model at one corner and compare it with the transistors."""
import os
import sys
from pathlib import Path

from model import ngspice
from model.rectifier import fit

BENCH = "benches/rectifier.sp"
FIT_RUNS = [(1.6, 100e-6), (1.6, 300e-6), (1.8, 150e-6), (1.8, 300e-6)]
CHECK_RUN = (1.5, 230e-6)
NAMES = ["vrect_v", "pin", "pout", "drift_mv"]

# Run lengths at each corner, read from VRECT waveforms. Every run keeps the
# bench's 50-cycle window. At slow_cold the check run's rail creeps up for
# about 13 us under its load while the IVC cells start, so it runs longest
# there. A corner not listed takes the slow_cold lengths.
TSTOP = {
    "typical": {"fit": "10u", "check": "9u"},
    "fast_hot": {"fit": "10u", "check": "8u"},
    "slow_cold": {"fit": "11.5u", "check": "15.5u"},
}
FIT_TLOAD = "3u"

# A run whose VRECT still moves by more than this between the two halves of
# its window has not settled, and the script fails rather than use it.
DRIFT_LIMIT_MV = 0.5


def label(emf, load):
    return f"{emf:g}".replace(".", "v") + f"_{load * 1e6:g}u"


def unsettled(names, results, limit=DRIFT_LIMIT_MV):
    """The runs whose VRECT drift over the window exceeds the limit."""
    return [name for name, result in zip(names, results) if not abs(result["drift_mv"]) <= limit]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set; run this through signoff")

    tstop = TSTOP.get(os.environ.get("SIGNOFF_CORNER"), TSTOP["slow_cold"])
    runs = FIT_RUNS + [CHECK_RUN]
    names = []
    jobs = []
    for emf, load in runs:
        name = f"emf{emf:g}_load{load * 1e6:g}u"
        # The fit runs take their load once the rail is up, so that they
        # sample the doubler with its IVC cells running. The check run
        # starts loaded, as the efficiency row does.
        if (emf, load) in FIT_RUNS:
            params = {"emf": emf, "iload": load, "tload": FIT_TLOAD, "tstop": tstop["fit"]}
        else:
            params = {"emf": emf, "iload": load, "tload": 0, "tstop": tstop["check"]}
        text = ngspice.deck(f"Guevolt rectifier model run {name}", BENCH, params,
                            includes=[header, netlist])
        names.append(name)
        jobs.append((folder / name, text, NAMES))
    try:
        results = ngspice.run_all(jobs)
    except ngspice.SimulationError as error:
        sys.exit(f"model: {error}")

    # drift of every run
    for (emf, load), result in zip(runs, results):
        print(f"drift_{label(emf, load)}_mv = {result['drift_mv']:.4g}")
    late = unsettled(names, results)
    if late:
        sys.exit(f"model: VRECT drifts by more than {DRIFT_LIMIT_MV:g} mV over the window in "
                 + ", ".join(late) + "; the run is too short to be settled")

    points = [(emf, load, result["vrect_v"], result["pin"])
              for (emf, load), result in zip(FIT_RUNS, results)]
    rectifier = fit(points)
    emf, load = CHECK_RUN
    measured = results[-1]["vrect_v"]
    predicted = rectifier.vrect(emf, load)

    print(f"k = {rectifier.k:.5g}")
    print(f"v0_v = {rectifier.v0:.5g}")
    print(f"rout_ohm = {rectifier.rout:.5g}")
    print(f"p0_uw = {rectifier.p0 * 1e6:.5g}")
    print(f"vd_v = {rectifier.vd:.5g}")
    print(f"rloss_ohm = {rectifier.rloss:.5g}")
    print(f"vrect_transistors_v = {measured:.5g}")
    print(f"vrect_model_v = {predicted:.5g}")
    print(f"eta_model_pct = {100 * rectifier.efficiency(emf, load):.4g}")
    print(f"eta_transistors_pct = {100 * results[-1]['pout'] / results[-1]['pin']:.4g}")
    print(f"vrect_error_pct = {100 * abs(predicted - measured) / measured:.4g}")


if __name__ == "__main__":
    main()
