import sys

from model.loop import LoopParameters

GENERATOR = ("written by 'make loop-parameters' from the loop_parameters.json of a model bench run at tt "
             "(signoff sim signoff/thetaclk.toml model --corner tt --at temp=27)")

if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m model.case RUN.json OUTPUT.json")
    parameters = LoopParameters.load(sys.argv[1])
    if parameters.corner != "tt":
        sys.exit(f"{sys.argv[1]} was fitted at {parameters.corner}, not tt")
    parameters.notes = dict(parameters.notes, generator=GENERATOR)
    parameters.save(sys.argv[2])
